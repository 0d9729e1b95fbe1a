source [file join [file dirname [info script]] characterise.tcl]

set setting [characterise::environment]
set folder [dict get $setting folder]
set vdd [dict get $setting vdd]

set kit_cells [characterise::kit_cells]

# FLOP AND BUFFER INTO THE TIMING LOGIC'S MA
# D toggles through the inverted output, so ma rises on one clock edge and falls on the next.
set half [expr {$vdd / 2.0}]
set deck [file join $folder kit_flop.sp]
characterise::write_deck $deck "kit flop and buffer from the clock to the timing logic's ma" \
    [list [dict get $setting header] [dict get $setting netlist] $kit_cells] "
vvdd vdd 0 $vdd
vclk clk_src 0 pulse(0 $vdd 10n 60p 60p 31n 62.5n)
rclk clk_src clk 50
vreset reset_b 0 pwl(0 0 5n 0 5.1n $vdd)
xflop q q_n clk q_n reset_b vdd 0 sg13g2_dfrbp_1
xbuffer ma q vdd 0 sg13g2_buf_1
varm arm 0 $vdd
vlow low 0 0
xtiming clk arm arm low ma low low low preset presetb blankb run runb zc_done strobe lka lkab lkb lkbb
+ vdd 0 spazc_timing
.control
tran 1p 80n
meas tran rise_delay trig v(clk) val=$half rise=1 targ v(ma) val=$half rise=1
meas tran fall_delay trig v(clk) val=$half rise=2 targ v(ma) val=$half fall=1
.endc"
set log [characterise::ngspice $deck]

foreach name {rise_delay fall_delay} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $log -> value($name)]} {
        error "no $name in the log of $deck"
    }
}
puts [format "ma_rise_ns = %.3f" [expr {$value(rise_delay) * 1e9}]]
puts [format "ma_fall_ns = %.3f" [expr {$value(fall_delay) * 1e9}]]
