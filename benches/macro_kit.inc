* The macro with its clock behind a kit buffer and the sequencer behind kit cells, started from a
* DC point in power-down, for the runs of scripts/convert_late.tcl; each run's body adds its input
* and its measurements.

* MACRO, CLOCK BUFFER AND SEQUENCER
xclock clk_macro clk vdd 0 sg13g2_buf_2
rpd pd_src pd 1k
xadc inp inn vrefp vrefn vcm ibias clk_macro pd
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb hi lo zc_done vdd 0 spazc
xseq clkb pd hi lo zc_done sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 spazc_sequencer_kit

* POWER-DOWN
* A DC start with pd high, released at 100 ns
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
