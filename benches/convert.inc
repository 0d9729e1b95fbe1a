* Six DC inputs through the whole circuit and the sequencer, as the body of the convert command's
* transistor run (scripts/convert.tcl), which includes the cells, the sequencer and the supplies.

* MACRO AND SEQUENCER
rpd pd_src pd 1k
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb hi lo zc_done vdd 0 spazc
xseq clkb pd hi lo zc_done sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 spazc_sequencer

* POWER-DOWN
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* INPUT
* One value a conversion. Conversion n samples around 375 + 1000 n ns, and the input moves
* in its idle clocks, 100 ns after its code is ready.
vinp in_p 0 pwl(0 {vdd/2-0.22}
+ 1100n {vdd/2-0.22} 1100.2n {vdd/2-0.1}
+ 2100n {vdd/2-0.1} 2100.2n {vdd/2-0.025}
+ 3100n {vdd/2-0.025} 3100.2n {vdd/2}
+ 4100n {vdd/2} 4100.2n {vdd/2+0.065}
+ 5100n {vdd/2+0.065} 5100.2n {vdd/2+0.22})
vinn in_n 0 pwl(0 {vdd/2+0.22}
+ 1100n {vdd/2+0.22} 1100.2n {vdd/2+0.1}
+ 2100n {vdd/2+0.1} 2100.2n {vdd/2+0.025}
+ 3100n {vdd/2+0.025} 3100.2n {vdd/2}
+ 4100n {vdd/2} 4100.2n {vdd/2-0.065}
+ 5100n {vdd/2-0.065} 5100.2n {vdd/2-0.22})

.save v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(in_p) v(in_n) v(xadc.outp) v(xadc.outn)

.control
tran 1n 6030n uic
linearize
set wr_singlescale
set wr_vecnames
let vin = v(in_p) - v(in_n)
wrdata convert.dat v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vin
.endc
