# Bank-to-bank gain from two held levels.
source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[llength $argv] > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set vdd [expr {[llength $argv] > 1 ? [lindex $argv 1] : $env(SIGNOFF_VDD)}]
set period 62.5e-9

set table [measure::read_table [file join $directory gain.dat]]
set times [measure::column $table time]
set vin [measure::column $table vin]
set out [measure::column $table out]

# Sequence s samples in clock 4s + 1, transfers A to B in clock 4s + 2 and B to A in 4s + 3.
# A residue is out at the moment the sampling bank's lock opens, because out moves on once the
# bank has left it.
set opens_b [measure::crossings $times [measure::column $table lkb] [expr {$vdd / 2}] fall]
set opens_a [measure::crossings $times [measure::column $table lka] [expr {$vdd / 2}] fall]
foreach sequence {0 1} {
    set base [expr {4 * $sequence * $period}]
    lappend inputs [measure::value_at $times $vin [expr {$base + 1.5 * $period}]]
    lappend first [measure::value_at $times $out [measure::first_between $opens_b \
        [expr {$base + 2 * $period}] [expr {$base + 3 * $period}]]]
    lappend second [measure::value_at $times $out [measure::first_between $opens_a \
        [expr {$base + 3 * $period}] [expr {$base + 4 * $period}]]]
}
set gain_ab [measure::slope {*}[list [lindex $inputs 0] [lindex $first 0] [lindex $inputs 1] [lindex $first 1]]]
set gain_ba [measure::slope {*}[list [lindex $first 0] [lindex $second 0] [lindex $first 1] [lindex $second 1]]]

puts [format "levels %+.4f %+.4f V  after A to B %+.4f %+.4f V  after B to A %+.4f %+.4f V" \
    {*}$inputs {*}$first {*}$second]
puts [format "gain_ab = %.5f" $gain_ab]
puts [format "gain_ba = %.5f" $gain_ba]
puts [format "gain = %.5f" $gain_ab]
puts [format "gain = %.5f" $gain_ba]
