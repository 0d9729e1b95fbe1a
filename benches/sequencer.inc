* Synthesised sequencer, simulated by Icarus inside ngspice
.subckt spazc_sequencer clk pd hi lo zc_done
+ sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm ready ovr
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss

* INPUT BRIDGES
* Equal thresholds, so that an edge never passes through an unknown state.
abridge_in [clk pd hi lo zc_done] [dclk dpd dhi dlo dzc] bridge_in
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* LOGIC
acosim [dclk dpd dhi dlo dzc]
+ [dsample darm dwin den dma dmb daout dap dan dacm dbout dbp dbn dbcm dready dovr
+  dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/spazc_seq.vvp"] delay=10p

* OUTPUT BRIDGES
abridge_out [dsample darm dwin den dma dmb daout dap dan dacm dbout dbp dbn dbcm]
+ [qsample qarm qwin qen qma qmb qaout qap qan qacm qbout qbp qbn qbcm] bridge_out
abridge_code [dready dovr dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=100p t_fall=100p)

* Output resistance of a small standard cell, into the macro's control pins
rsample qsample sample 2k
rarm qarm arm 2k
rwin qwin win 2k
ren qen en 2k
rma qma ma 2k
rmb qmb mb 2k
raout qaout a_out 2k
rap qap a_p 2k
ran qan a_n 2k
racm qacm a_cm 2k
rbout qbout b_out 2k
rbp qbp b_p 2k
rbn qbn b_n 2k
rbcm qbcm b_cm 2k
.ends spazc_sequencer
