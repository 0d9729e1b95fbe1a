spazc gain: two held levels, each sampled twice, through A to B and B to A with d = 0
.include cells/spazc.spice
.include cells/spazc_core.spice
.param period=62.5n lag=0.15n edge=0.1n

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}
vrefp_src refp_src 0 {vdd/2+0.25}
vrefn_src refn_src 0 {vdd/2-0.25}
vcm_src cm_src 0 {vdd/2}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
rcm cm_src vcm 100
iibias bench ibias 10u

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n {period})
rclk clk_src clk 50
vpd pd 0 0

* CONTROLS
* Each sequence is four clocks: sample, A to B, B to A, idle. Edges follow the clock by the
* sequencer's own delay, through the same 2 kohm as its outputs.
vsample c_sample 0 pulse(0 {vdd} {0.5*period+lag} {edge} {edge} {period} {4*period})
varm c_arm 0 pulse(0 {vdd} {1.5*period+lag} {edge} {edge} {2*period} {4*period})
vwin c_win 0 pulse(0 {vdd} {2*period+lag} {edge} {edge} {2*period} {4*period})
ven c_en 0 pulse(0 {vdd} {period+lag} {edge} {edge} {3*period} {4*period})
vma c_ma 0 pulse(0 {vdd} {2*period+lag} {edge} {edge} {period} {4*period})
vmb c_mb 0 pulse(0 {vdd} {3*period+lag} {edge} {edge} {period} {4*period})
vaout c_aout 0 pulse({vdd} 0 {2*period+lag} {edge} {edge} {period} {4*period})
vbout c_bout 0 pulse({vdd} 0 {3*period+lag} {edge} {edge} {period} {4*period})
rsample c_sample sample 2k
rarm c_arm arm 2k
rwin c_win win 2k
ren c_en en 2k
rma c_ma ma 2k
rmb c_mb mb 2k
racm c_ma a_cm 2k
rbcm c_mb b_cm 2k
raout c_aout a_out 2k
rbout c_bout b_out 2k
vzero zero 0 0
rap zero a_p 2k
ran zero a_n 2k
rbp zero b_p 2k
rbn zero b_n 2k

* INPUT
* +0.1 V for the first two sequences, -0.1 V for the last two. Only the second sequence of each
* level is measured, so that each follows a sequence of its own level and not the operating point.
vinp in_p 0 pwl(0 {vdd/2+0.05} {8*period} {vdd/2+0.05} {8*period+0.2n} {vdd/2-0.05})
vinn in_n 0 pwl(0 {vdd/2-0.05} {8*period} {vdd/2-0.05} {8*period+0.2n} {vdd/2+0.05})
rinp in_p inp 1k
rinn in_n inn 1k

* DEVICE UNDER TEST
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm
+ clkb hi lo zc_done vdd 0 spazc
chi hi 0 5f
clo lo 0 5f
czc zc_done 0 5f

* The residues are read from the bank plates, so the top plates, the bottom plates and the
* detector switch gates are saved besides out.
.save v(in_p) v(in_n) v(xadc.outp) v(xadc.outn) v(xadc.zs_a) v(xadc.zs_b)
.save v(xadc.xcore.xap) v(xadc.xcore.xan) v(xadc.xcore.xbp) v(xadc.xcore.xbn)
.save v(xadc.xcore.xbanka.bp) v(xadc.xcore.xbanka.bn) v(xadc.xcore.xbankb.bp) v(xadc.xcore.xbankb.bn)

.control
tran 0.05n 1010n
linearize
set wr_singlescale
set wr_vecnames
let vin = v(in_p) - v(in_n)
let out = v(xadc.outp) - v(xadc.outn)
let top_a = v(xadc.xcore.xap) - v(xadc.xcore.xan)
let top_b = v(xadc.xcore.xbp) - v(xadc.xcore.xbn)
let bottom_a = v(xadc.xcore.xbanka.bp) - v(xadc.xcore.xbanka.bn)
let bottom_b = v(xadc.xcore.xbankb.bp) - v(xadc.xcore.xbankb.bn)
let zs_a = v(xadc.zs_a)
let zs_b = v(xadc.zs_b)
wrdata gain.dat vin out top_a top_b bottom_a bottom_b zs_a zs_b
.endc
.end
