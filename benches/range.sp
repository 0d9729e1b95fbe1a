spazc range: inputs beyond both ends of the range on transistors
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

* INPUT
* -0.55 V for the first conversion, +0.55 V for the second, both beyond full scale
vinp in_p 0 pwl(0 {vdd/2-0.275} 1100n {vdd/2-0.275} 1100.2n {vdd/2+0.275})
vinn in_n 0 pwl(0 {vdd/2+0.275} 1100n {vdd/2+0.275} 1100.2n {vdd/2-0.275})
rinp in_p inp 1k
rinn in_n inn 1k

* DEVICE UNDER TEST
xadc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm
+ clkb hi lo zc_done vdd 0 spazc
xseq clkb pd hi lo zc_done sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm
+ ready ovr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 spazc_sequencer

.save v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(in_p) v(in_n) v(xadc.outp) v(xadc.outn)

.control
tran 1n 2030n uic
linearize
set wr_singlescale
set wr_vecnames
let vin = v(in_p) - v(in_n)
wrdata range.dat v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vin
.endc
.end
