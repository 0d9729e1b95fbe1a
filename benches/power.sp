spazc power: supply current over one whole conversion at 1 MS/s
.include cells/spazc.spice
.include cells/spazc_core.spice
.include benches/sequencer.inc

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

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pd_src pd 1k

* INPUT AT +0.13 V
vinp in_p 0 {vdd/2+0.065}
vinn in_n 0 {vdd/2-0.065}
rinp in_p inp 1k
rinn in_n inn 1k

* DEVICE UNDER TEST
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm
+ clkb hi lo zc_done vdd 0 spazc
xseq clkb pd hi lo zc_done sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm
+ ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 spazc_sequencer

.save i(vvdd) v(vdd)

.control
tran 1n 2380n uic
* Conversion 2 runs from its clock 0 at 1375 ns to the next clock 0 at 2375 ns.
meas tran idd avg i(vvdd) from=1375n to=2375n
meas tran supply avg v(vdd) from=1375n to=2375n
let power_mw = -idd * supply * 1e3
let idd_ua = -idd * 1e6
print idd_ua
print power_mw
.endc
.end
