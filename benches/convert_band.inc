* Seven conversions with the sequencer behind kit cells, as the body of the convert_band command's
* run (scripts/convert_late.tcl convert_band), which includes the cells, the kit's cells, the
* sequencer, the supplies and benches/macro_kit.inc. The zero code is taken from the second
* conversion of 0 V.
* The five inputs from +0.3995 to +0.4015 V decide d = +1, +1, 0 and leave a third residue just
* above +0.25 V, where the upper sub-ADC threshold must still decide +1 at the slow, cold corner.

* INPUT
* 0 V, 0 V, then +0.3995 to +0.4015 V in 0.5 mV steps. Conversion n samples around 437.5 + 1000 n ns,
* and each input moves in the eighth transfer of the conversion before it, 520 ns after its sample.
vinp in_p 0 pwl(0 {vdd/2} 1960n {vdd/2} 1960.2n {vdd/2+0.19975} 2960n {vdd/2+0.19975}
+ 2960.2n {vdd/2+0.2} 3960n {vdd/2+0.2} 3960.2n {vdd/2+0.20025} 4960n {vdd/2+0.20025}
+ 4960.2n {vdd/2+0.2005} 5960n {vdd/2+0.2005} 5960.2n {vdd/2+0.20075})
vinn in_n 0 pwl(0 {vdd/2} 1960n {vdd/2} 1960.2n {vdd/2-0.19975} 2960n {vdd/2-0.19975}
+ 2960.2n {vdd/2-0.2} 3960n {vdd/2-0.2} 3960.2n {vdd/2-0.20025} 4960n {vdd/2-0.20025}
+ 4960.2n {vdd/2-0.2005} 5960n {vdd/2-0.2005} 5960.2n {vdd/2-0.20075})

.save v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(in_p) v(in_n) v(clkb) v(ma)

.control
tran 1n 7150n
set wr_singlescale
set wr_vecnames
wrdata control_delay.dat v(clkb) v(ma)
linearize
let vin = v(in_p) - v(in_n)
wrdata convert_band.dat v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vin
.endc
