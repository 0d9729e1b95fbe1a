* Three conversions with the sequencer behind kit cells, as the body of the convert_late command's
* run (scripts/convert_late.tcl), which includes the cells, the kit's cells, the sequencer, the
* supplies and benches/macro_kit.inc. The zero code is taken from the second conversion of 0 V.

* INPUT
* 0 V, 0 V, then -0.44 V. Conversion n samples around 437.5 + 1000 n ns, and the input moves in
* its eighth transfer, 520 ns after the sample.
vinp in_p 0 pwl(0 {vdd/2} 1960n {vdd/2} 1960.2n {vdd/2-0.22})
vinn in_n 0 pwl(0 {vdd/2} 1960n {vdd/2} 1960.2n {vdd/2+0.22})

.save v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(in_p) v(in_n) v(clkb) v(ma)

.control
tran 1n 3150n
set wr_singlescale
set wr_vecnames
wrdata control_delay.dat v(clkb) v(ma)
linearize
let vin = v(in_p) - v(in_n)
wrdata convert_late.dat v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vin
.endc
