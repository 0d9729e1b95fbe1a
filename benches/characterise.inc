* Three conversions through the sequencer, every transfer read for the model's gains and per-transfer
* errors. The inputs come from the command that includes this body (scripts/convert.tcl).

* MACRO AND SEQUENCER
rpd pd_src pd 1k
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb hi lo zc_done vdd 0 spazc
xseq clkb pd hi lo zc_done sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 spazc_sequencer

* POWER-DOWN
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

.save v(ma) v(mb) v(a_p2) v(a_n1) v(b_p2) v(b_n1) v(in_p) v(in_n)
.save v(xadc.outp) v(xadc.outn) v(xadc.zc) v(xadc.lka) v(xadc.lkb) v(xadc.strobe)
.save v(xadc.xcore.xap) v(xadc.xcore.xan) v(xadc.xcore.xbp) v(xadc.xcore.xbn)
.save v(xadc.xcore.xbanka_bp1) v(xadc.xcore.xbanka_bp2) v(xadc.xcore.xbanka_bn1) v(xadc.xcore.xbanka_bn2)
.save v(xadc.xcore.xbankb_bp1) v(xadc.xcore.xbankb_bp2) v(xadc.xcore.xbankb_bn1) v(xadc.xcore.xbankb_bn2)

* A closed boost loop has no operating point, so the run starts from zero with uic. ngspice may
* step up to 1 ns where nothing moves, as in the overshoot bench.
.control
tran 0.05n $&tstop 0 1n uic
linearize
set wr_singlescale
set wr_vecnames
let vin = v(in_p) - v(in_n)
let out = v(xadc.outp) - v(xadc.outn)
let common = (v(xadc.outp) + v(xadc.outn)) / 2
let top_a = v(xadc.xcore.xap) - v(xadc.xcore.xan)
let top_b = v(xadc.xcore.xbp) - v(xadc.xcore.xbn)
let bottom_a = (v(xadc.xcore.xbanka_bp1) + v(xadc.xcore.xbanka_bp2) - v(xadc.xcore.xbanka_bn1) - v(xadc.xcore.xbanka_bn2)) / 2
let bottom_b = (v(xadc.xcore.xbankb_bp1) + v(xadc.xcore.xbankb_bp2) - v(xadc.xcore.xbankb_bn1) - v(xadc.xcore.xbankb_bn2)) / 2
let zc = v(xadc.zc)
let lock_a = v(xadc.lka)
let lock_b = v(xadc.lkb)
let strobe = v(xadc.strobe)
wrdata characterise.dat vin out common top_a top_b bottom_a bottom_b zc lock_a lock_b strobe v(ma) v(mb) v(a_p2) v(a_n1) v(b_p2) v(b_n1)
.endc
