spazc pdown: supply current in power-down with the clock running
.include benches/adc.inc

* POWER-DOWN
vpd pd_src 0 {vdd}

* INPUT AT +0.13 V
vinp in_p 0 {vdd/2+0.065}
vinn in_n 0 {vdd/2-0.065}

.save i(vvdd)

.control
tran 1n 500n
meas tran idd avg i(vvdd) from=250n to=500n
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
