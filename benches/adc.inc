* MACRO AND SEQUENCER
.include cells/spazc.spice
.include cells/spazc_core.spice
.include benches/sequencer.inc
.include benches/supply.inc

rpd pd_src pd 1k
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb hi lo zc_done vdd 0 spazc
xseq clkb pd hi lo zc_done sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 spazc_sequencer
