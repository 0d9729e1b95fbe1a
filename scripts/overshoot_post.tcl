# Detector delay, ramp rate and overshoot in each transfer of the overshoot bench.
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd

set table [measure::read_table [file join $directory overshoot.dat]]
set times [measure::column $table time]
set out [measure::column $table out]
set starts [measure::crossings $times [measure::column $table v(win)] [expr {$vdd / 2}] rise]
set ends [measure::crossings $times [measure::column $table v(win)] [expr {$vdd / 2}] fall]
if {[llength $starts] == 0 || [llength $starts] != [llength $ends]} {
    error "transfer windows are incomplete"
}

# The inputs are reset to balance and then reach the bank about 4 ns into a transfer, so crossings
# are taken after 8 ns.
set overshoots {}
set rates {}
set delays {}
set locks {}
foreach start $starts end $ends {
    set window_times {}
    set window_summing {}
    set window_zc {}
    set window_lock {}
    foreach time $times summing [measure::column $table summing] zc [measure::column $table zc] \
            lock [measure::column $table lock] {
        if {$time >= $start + 8e-9 && $time <= $end} {
            lappend window_times $time
            lappend window_summing $summing
            lappend window_zc $zc
            lappend window_lock $lock
        }
    }
    set cross [lindex [measure::crossings $window_times $window_summing 0.0 rise] 0]
    set fire [lindex [measure::crossings $window_times $window_zc [expr {$vdd / 2}] rise] 0]
    set open [lindex [measure::crossings $window_times $window_lock [expr {$vdd / 2}] fall] 0]
    if {$cross eq "" || $fire eq "" || $open eq ""} {
        error "transfer at [format %.1f [expr {$start * 1e9}]] ns has no crossing, detector edge or lock edge"
    }
    set at_cross [measure::value_at $times $out $cross]
    set before [measure::value_at $times $out [expr {$cross - 2e-9}]]
    set at_lock [measure::value_at $times $out $open]
    set rate [expr {($at_cross - $before) / 2e-9 * 1e-6}]
    set overshoot [expr {1000.0 * ($at_lock - $at_cross)}]
    puts [format "residue %+.4f V  rate %.2f mV/ns  detector %.3f ns  lock %.3f ns  overshoot %.2f mV" \
        $at_cross $rate [expr {($fire - $cross) * 1e9}] [expr {($open - $cross) * 1e9}] $overshoot]
    lappend overshoots $overshoot
    lappend rates $rate
    lappend delays [expr {($fire - $cross) * 1e9}]
    lappend locks [expr {($open - $cross) * 1e9}]
}

set sorted [lsort -real $overshoots]
puts [format "rate_mv_ns = %.3f" [lindex [lsort -real $rates] 0]]
puts [format "zcd_delay_ns = %.3f" [lindex [lsort -real $delays] end]]
puts [format "lock_delay_ns = %.3f" [lindex [lsort -real $locks] end]]
puts [format "overshoot_mv = %.3f" [lindex $sorted end]]
puts [format "variation_mv = %.3f" [expr {[lindex $sorted end] - [lindex $sorted 0]}]]
