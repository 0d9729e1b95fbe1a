spazc overshoot: detector delay, ramp rate and overshoot against the residue level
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
* Each level takes three clocks: sample, A to B with d = 0, idle.
vsample c_sample 0 pulse(0 {vdd} {0.5*period+lag} {edge} {edge} {period} {3*period})
varm c_arm 0 pulse(0 {vdd} {1.5*period+lag} {edge} {edge} {period} {3*period})
vwin c_win 0 pulse(0 {vdd} {2*period+lag} {edge} {edge} {period} {3*period})
ven c_en 0 pulse(0 {vdd} {period+lag} {edge} {edge} {2*period} {3*period})
vma c_ma 0 pulse(0 {vdd} {2*period+lag} {edge} {edge} {period} {3*period})
vaout c_aout 0 pulse({vdd} 0 {2*period+lag} {edge} {edge} {period} {3*period})
rsample c_sample sample 2k
rarm c_arm arm 2k
rwin c_win win 2k
ren c_en en 2k
rma c_ma ma 2k
racm c_ma a_cm 2k
raout c_aout a_out 2k
vone one 0 {vdd}
rbout one b_out 2k
vzero zero 0 0
rmb zero mb 2k
rbcm zero b_cm 2k
rap zero a_p 2k
ran zero a_n 2k
rbp zero b_p 2k
rbn zero b_n 2k

* INPUT
* -0.2, -0.1, 0, +0.1 and +0.2 V, so the residue covers -0.4 to +0.4 V
vinp in_p 0 pwl(0 {vdd/2-0.1} {3*period} {vdd/2-0.1} {3*period+0.2n} {vdd/2-0.05}
+ {6*period} {vdd/2-0.05} {6*period+0.2n} {vdd/2} {9*period} {vdd/2} {9*period+0.2n} {vdd/2+0.05}
+ {12*period} {vdd/2+0.05} {12*period+0.2n} {vdd/2+0.1})
vinn in_n 0 pwl(0 {vdd/2+0.1} {3*period} {vdd/2+0.1} {3*period+0.2n} {vdd/2+0.05}
+ {6*period} {vdd/2+0.05} {6*period+0.2n} {vdd/2} {9*period} {vdd/2} {9*period+0.2n} {vdd/2-0.05}
+ {12*period} {vdd/2-0.05} {12*period+0.2n} {vdd/2-0.1})
rinp in_p inp 1k
rinn in_n inn 1k

* DEVICE UNDER TEST
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm
+ clkb hi lo zc_done vdd 0 spazc
chi hi 0 5f
clo lo 0 5f
czc zc_done 0 5f

.save v(xadc.outp) v(xadc.outn) v(xadc.xcore.zp) v(xadc.xcore.zn) v(xadc.zc) v(xadc.lkb) v(win)

.control
tran 0.05n 940n
linearize
set wr_singlescale
set wr_vecnames
let out = v(xadc.outp) - v(xadc.outn)
let summing = v(xadc.xcore.zp) - v(xadc.xcore.zn)
let zc = v(xadc.zc)
let lock = v(xadc.lkb)
wrdata overshoot.dat out summing zc lock v(win)
.endc
.end
