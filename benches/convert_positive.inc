* Six conversions with the sequencer behind kit cells, as the body of the convert_positive
* command's run (scripts/convert_late.tcl convert_positive), which includes the cells, the kit's
* cells, the sequencer, the supplies and benches/macro_kit.inc. The zero code is taken from the
* second conversion of 0 V.
* The four inputs from +0.46 to +0.49 V decide d = +1 in the first three transfers and leave
* their residues 0.1 to 0.47 V above vcm, the far end of the positive range.

* INPUT
* 0 V, 0 V, then +0.46 to +0.49 V in 10 mV steps. Conversion n samples around 437.5 + 1000 n ns,
* and each input moves in the eighth transfer of the conversion before it, 520 ns after its sample.
vinp in_p 0 pwl(0 {vdd/2} 1960n {vdd/2} 1960.2n {vdd/2+0.23} 2960n {vdd/2+0.23}
+ 2960.2n {vdd/2+0.235} 3960n {vdd/2+0.235} 3960.2n {vdd/2+0.24} 4960n {vdd/2+0.24}
+ 4960.2n {vdd/2+0.245})
vinn in_n 0 pwl(0 {vdd/2} 1960n {vdd/2} 1960.2n {vdd/2-0.23} 2960n {vdd/2-0.23}
+ 2960.2n {vdd/2-0.235} 3960n {vdd/2-0.235} 3960.2n {vdd/2-0.24} 4960n {vdd/2-0.24}
+ 4960.2n {vdd/2-0.245})

.save v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(in_p) v(in_n) v(clkb) v(ma)

.control
tran 1n 6150n
set wr_singlescale
set wr_vecnames
wrdata control_delay.dat v(clkb) v(ma)
linearize
let vin = v(in_p) - v(in_n)
wrdata convert_positive.dat v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vin
.endc
