spazc power: supply current over one whole conversion at 1 MS/s
.include benches/adc.inc

* POWER-DOWN
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* INPUT AT +0.13 V
vinp in_p 0 {vdd/2+0.065}
vinn in_n 0 {vdd/2-0.065}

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
