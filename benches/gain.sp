spazc gain: two levels through A to B and B to A with d = 0
.include cells/spazc.spice
.include cells/spazc_core.spice
.param period=62.5n lag=0.15n edge=0.1n

.include benches/supply.inc

* POWER-DOWN
* The run starts in power-down, which holds the locks open while their boost capacitors charge,
* as in the clocks before the sequencer's first conversion.
vpd pd 0 pwl(0 {vdd} 40n {vdd} {40n+edge} 0)

* CONTROLS
* After one clock in power-down and idle, each sequence is four clocks as in the converter: idle,
* sample, A to B and B to A, each transfer with d = 0. Edges follow the clock by the sequencer's
* own delay, through the same 2 kohm as its outputs.
vsample c_sample 0 pulse(0 {vdd} {1.5*period+lag} {edge} {edge} {period} {4*period})
varm c_arm 0 pulse(0 {vdd} {2.5*period+lag} {edge} {edge} {2*period} {4*period})
vwin c_win 0 pulse(0 {vdd} {3*period+lag} {edge} {edge} {2*period} {4*period})
ven c_en 0 pulse(0 {vdd} {2*period+lag} {edge} {edge} {3*period} {4*period})
vma c_ma 0 pulse(0 {vdd} {3*period+lag} {edge} {edge} {period} {4*period})
vmb c_mb 0 pulse(0 {vdd} {4*period+lag} {edge} {edge} {period} {4*period})
vaout c_aoutp 0 pulse({vdd} 0 {3*period+lag} {edge} {edge} {period} {4*period})
vbout c_boutp 0 pulse({vdd} 0 {4*period+lag} {edge} {edge} {period} {4*period})
rsample c_sample sample 2k
rarm c_arm arm 2k
rwin c_win win 2k
ren c_en en 2k
rma c_ma ma 2k
rmb c_mb mb 2k
rap1 c_ma a_p1 2k
ran2 c_ma a_n2 2k
rbp1 c_mb b_p1 2k
rbn2 c_mb b_n2 2k
raout c_aout a_out 2k
rbout c_bout b_out 2k

* Both banks keep Cs off out for the first 40 ns, so that their boost capacitors charge.
vaoutstart c_aout c_aoutp pwl(0 {-vdd} 40n {-vdd} {40n+edge} 0)
vboutstart c_bout c_boutp pwl(0 {-vdd} 40n {-vdd} {40n+edge} 0)
vzero zero 0 0
ran1 zero a_n1 2k
rap2 zero a_p2 2k
rbn1 zero b_n1 2k
rbp2 zero b_p2 2k

* INPUT
* +0.1 V for the first sequence, -0.1 V for the second
vinp in_p 0 pwl(0 {vdd/2+0.05} {5*period} {vdd/2+0.05} {5*period+0.2n} {vdd/2-0.05})
vinn in_n 0 pwl(0 {vdd/2-0.05} {5*period} {vdd/2-0.05} {5*period+0.2n} {vdd/2+0.05})

* DEVICE UNDER TEST
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb hi lo zc_done vdd 0 spazc
chi hi 0 5f
clo lo 0 5f
czc zc_done 0 5f

* The residues are read from the bank plates, so the top and bottom plates are saved besides out.
.save v(in_p) v(in_n) v(xadc.outp) v(xadc.outn) v(xadc.lkb)
.save v(xadc.xcore.xap) v(xadc.xcore.xan) v(xadc.xcore.xbp) v(xadc.xcore.xbn)
.save v(xadc.xcore.xbanka_bp1) v(xadc.xcore.xbanka_bp2) v(xadc.xcore.xbanka_bn1) v(xadc.xcore.xbanka_bn2)
.save v(xadc.xcore.xbankb_bp1) v(xadc.xcore.xbankb_bp2) v(xadc.xcore.xbankb_bn1) v(xadc.xcore.xbankb_bn2)

* A closed boost loop has no operating point, since its capacitor is open in DC, so the run
* starts from zero with uic and the supplies step up at time zero.
.control
tran 0.05n 570n uic
linearize
set wr_singlescale
set wr_vecnames
let vin = v(in_p) - v(in_n)
let out = v(xadc.outp) - v(xadc.outn)
let top_a = v(xadc.xcore.xap) - v(xadc.xcore.xan)
let top_b = v(xadc.xcore.xbp) - v(xadc.xcore.xbn)
let bottom_a = (v(xadc.xcore.xbanka_bp1) + v(xadc.xcore.xbanka_bp2) - v(xadc.xcore.xbanka_bn1) - v(xadc.xcore.xbanka_bn2)) / 2
let bottom_b = (v(xadc.xcore.xbankb_bp1) + v(xadc.xcore.xbankb_bp2) - v(xadc.xcore.xbankb_bn1) - v(xadc.xcore.xbankb_bn2)) / 2
let lock_b = v(xadc.lkb)
wrdata gain.dat vin out top_a top_b bottom_a bottom_b lock_b
.endc
.end
