spazc range: inputs beyond both ends of the range on transistors
.include benches/adc.inc

* Beyond full scale the ramp drives out into the rails, where trap integration stalled at ss_hot
* with 'timestep too small', so this run integrates with gear. Gear with steps of up to 1 ns
* stalled in the same way at tt in the sample before the first conversion; 0.5 ns passes.
.options method=gear

* POWER-DOWN
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* INPUT
* -0.55 V for the first conversion, +0.55 V for the second, both beyond full scale
vinp in_p 0 pwl(0 {vdd/2-0.275} 1100n {vdd/2-0.275} 1100.2n {vdd/2+0.275})
vinn in_n 0 pwl(0 {vdd/2+0.275} 1100n {vdd/2+0.275} 1100.2n {vdd/2-0.275})

.save v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(in_p) v(in_n) v(xadc.outp) v(xadc.outn)

.control
tran 0.5n 2030n uic
linearize
set wr_singlescale
set wr_vecnames
let vin = v(in_p) - v(in_n)
wrdata range.dat v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vin
.endc
.end
