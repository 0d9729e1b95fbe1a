spazc wakeup: first code after power-down against a later code
.include benches/adc.inc

* POWER-DOWN
* The run starts from zero with pd high. The clamps settle every bias line to its power-down
* level within a few ns, so the release at 100 ns is a wake-up from a settled power-down.
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)

* INPUT AT +0.13 V
vinp in_p 0 {vdd/2+0.065}
vinn in_n 0 {vdd/2-0.065}

.save v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(in_p) v(in_n) v(pd_src)

.control
tran 1n 3120n uic
linearize
set wr_singlescale
set wr_vecnames
let vin = v(in_p) - v(in_n)
let pd = v(pd_src)
wrdata wakeup.dat v(sample) v(ready) v(ovr) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vin pd
.endc
.end
