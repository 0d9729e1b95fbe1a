spazc_timing role latch: how soon after clkb the latch that holds ma closes

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCK
* clkb through the drive's last two stages
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 31n 62.5n)
rclk clk_src clk 50
XMC4N clkm clk 0 0 sg13_lv_nmos w=1u l=0.13u
XMC4P clkm clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMC5N clkb clkm 0 0 sg13_lv_nmos w=2u l=0.13u
XMC5P clkb clkm vdd vdd sg13_lv_pmos w=4u l=0.13u

* TIMING
* ma low and a transfer armed, as before the edge that starts transfer 1
varm arm 0 {vdd}
vwin win 0 {vdd}
vma ma 0 0
vmb mb 0 0
vlow low 0 0
xdut clkb arm win low ma mb low low preset presetb blankb run runb zc_done strobe lka lkab lkb lkbb
+ vdd 0 spazc_timing

* The latch's pull-down is off once clkn is below 0.3 V, under the NMOS threshold at every corner.
.control
tran 1p 14n
let half = v(vdd)[0]/2
meas tran clock_edge when v(clkb)=$&half rise=1 > /dev/null
meas tran latch_closed when v(xdut.clkn)=0.3 fall=1 > /dev/null
let latch_close_ns = (latch_closed - clock_edge) * 1e9
print latch_close_ns
.endc
.end
