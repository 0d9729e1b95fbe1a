* Synthesised sequencer, simulated by Icarus inside ngspice
.subckt spazc_sequencer clk pd hi lo zc_done
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2 ready ovr
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss

* INPUT BRIDGES
* Equal thresholds, so that an edge never passes through an unknown state.
abridge_in [clk pd hi lo zc_done] [dclk dpd dhi dlo dzc] bridge_in
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* LOGIC
acosim [dclk dpd dhi dlo dzc]
+ [dsample darm dwin den dma dmb daout dap1 dan1 dap2 dan2 dbout dbp1 dbn1 dbp2 dbn2 dready dovr
+  dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] sequencer
* The delay from clkb to every control is 0.77 ns at every corner, a 0.45 ns clock tree and about a
* kit flop's clock-to-Q at ss_cold.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/spazc_seq.vvp"] delay=770p

* OUTPUT BRIDGES
abridge_out [dsample darm dwin den dma dmb daout dap1 dan1 dap2 dan2 dbout dbp1 dbn1 dbp2 dbn2]
+ [qsample qarm qwin qen qma qmb qaout qap1 qan1 qap2 qan2 qbout qbp1 qbn1 qbp2 qbn2] bridge_out
abridge_code [dready dovr dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=60p t_fall=60p)

* Output resistance of a small standard cell, into the macro's control pins
rsample qsample sample 2k
rarm qarm arm 2k
rwin qwin win 2k
ren qen en 2k
rma qma ma 2k
rmb qmb mb 2k
raout qaout a_out 2k
rap1 qap1 a_p1 2k
ran1 qan1 a_n1 2k
rap2 qap2 a_p2 2k
ran2 qan2 a_n2 2k
rbout qbout b_out 2k
rbp1 qbp1 b_p1 2k
rbn1 qbn1 b_n1 2k
rbp2 qbp2 b_p2 2k
rbn2 qbn2 b_n2 2k
.ends spazc_sequencer
