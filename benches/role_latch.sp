spazc_timing role latch: how soon after clkb the latch that holds ma closes

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCK
* clkb from the drive, with every bank control low
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 31n 62.5n)
rclk clk_src clk 50
xdrive clk low low low low low low low low low low low low low low low
+ clkb trk zena zenb
+ so_a sob_a r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a cc_a ccb_a
+ so_b sob_b r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b cc_b ccb_b vdd 0 spazc_drive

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
