spazc overshoot: per-transfer error split by event, against the residue level
.include cells/spazc.spice
.include cells/spazc_core.spice
.param period=62.5n lag=1n edge=0.1n start=62.5n

.include benches/supply.inc

* POWER-DOWN
* The run starts in power-down, which holds the locks open while their boost capacitors charge,
* as in the clocks before the sequencer's first conversion.
vpd pd 0 pwl(0 {vdd} 40n {vdd} {40n+edge} 0)

* CONTROLS
* The controls follow each clock edge by 1 ns, as the sequencer's do. After one clock for the bias
* and the top-plate level to settle, each level takes three clocks: sample, A to B with d = 0, idle.
vsample c_sample 0 pulse(0 {vdd} {start+0.5*period+lag} {edge} {edge} {period} {3*period})
varm c_arm 0 pulse(0 {vdd} {start+1.5*period+lag} {edge} {edge} {period} {3*period})
vwin c_win 0 pulse(0 {vdd} {start+2*period+lag} {edge} {edge} {period} {3*period})
ven c_en 0 pulse(0 {vdd} {start+period+lag} {edge} {edge} {2*period} {3*period})
vma c_ma 0 pulse(0 {vdd} {start+2*period+lag} {edge} {edge} {period} {3*period})
vaout c_aoutp 0 pulse({vdd} 0 {start+2*period+lag} {edge} {edge} {period} {3*period})
rsample c_sample sample 2k
rarm c_arm arm 2k
rwin c_win win 2k
ren c_en en 2k
rma c_ma ma 2k
rap1 c_ma a_p1 2k
ran2 c_ma a_n2 2k
raout c_aout a_out 2k
rbout c_bout b_out 2k

* Both banks keep Cs off out for the first 40 ns, so that their boost capacitors charge, as in
* the idle clocks before the sequencer's first conversion. Bank B then stays on out.
vaoutstart c_aout c_aoutp pwl(0 {-vdd} 40n {-vdd} {40n+edge} 0)
vbout c_bout 0 pwl(0 0 40n 0 {40n+edge} {vdd})
vzero zero 0 0
rmb zero mb 2k
ran1 zero a_n1 2k
rap2 zero a_p2 2k
rbp1 zero b_p1 2k
rbn1 zero b_n1 2k
rbp2 zero b_p2 2k
rbn2 zero b_n2 2k

* INPUT
* -0.2, -0.1, 0, +0.1 and +0.2 V, so the residue covers -0.4 to +0.4 V
vinp in_p 0 pwl(0 {vdd/2-0.1} {start+3*period} {vdd/2-0.1} {start+3*period+0.2n} {vdd/2-0.05}
+ {start+6*period} {vdd/2-0.05} {start+6*period+0.2n} {vdd/2} {start+9*period} {vdd/2} {start+9*period+0.2n} {vdd/2+0.05}
+ {start+12*period} {vdd/2+0.05} {start+12*period+0.2n} {vdd/2+0.1})
vinn in_n 0 pwl(0 {vdd/2+0.1} {start+3*period} {vdd/2+0.1} {start+3*period+0.2n} {vdd/2+0.05}
+ {start+6*period} {vdd/2+0.05} {start+6*period+0.2n} {vdd/2} {start+9*period} {vdd/2} {start+9*period+0.2n} {vdd/2-0.05}
+ {start+12*period} {vdd/2-0.05} {start+12*period+0.2n} {vdd/2-0.1})

* DEVICE UNDER TEST
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb hi lo zc_done vdd 0 spazc
chi hi 0 5f
clo lo 0 5f
czc zc_done 0 5f

.save v(xadc.outp) v(xadc.outn) v(xadc.zc) v(xadc.lkb) v(xadc.strobe) v(win)
.save v(xadc.xcore.xap) v(xadc.xcore.xan) v(xadc.xcore.xbp) v(xadc.xcore.xbn)
.save v(xadc.xcore.xbanka_bp1) v(xadc.xcore.xbanka_bp2) v(xadc.xcore.xbanka_bn1) v(xadc.xcore.xbanka_bn2)
.save v(xadc.xcore.xbankb_bp1) v(xadc.xcore.xbankb_bp2) v(xadc.xcore.xbankb_bn1) v(xadc.xcore.xbankb_bn2)

* A closed boost loop has no operating point, since its capacitor is open in DC, so the run
* starts from zero with uic and the supplies step up at time zero. The record is written every
* 0.05 ns, but ngspice may step up to 1 ns where nothing moves: the step otherwise defaults to the
* 0.05 ns print step, which took 2.6 times as long and moved the per-transfer error by under 0.2 mV.
.control
tran 0.05n 1003n 0 1n uic
linearize
set wr_singlescale
set wr_vecnames
let out = v(xadc.outp) - v(xadc.outn)
let top_a = v(xadc.xcore.xap) - v(xadc.xcore.xan)
let top_b = v(xadc.xcore.xbp) - v(xadc.xcore.xbn)
let bottom_a = (v(xadc.xcore.xbanka_bp1) + v(xadc.xcore.xbanka_bp2) - v(xadc.xcore.xbanka_bn1) - v(xadc.xcore.xbanka_bn2)) / 2
let bottom_b = (v(xadc.xcore.xbankb_bp1) + v(xadc.xcore.xbankb_bp2) - v(xadc.xcore.xbankb_bn1) - v(xadc.xcore.xbankb_bn2)) / 2
let zc = v(xadc.zc)
let lock = v(xadc.lkb)
let strobe = v(xadc.strobe)
wrdata overshoot.dat out top_a top_b bottom_a bottom_b zc lock strobe v(win)
.endc
.end
