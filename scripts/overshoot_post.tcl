source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd

set table [measure::read_table [file join $directory overshoot.dat]]
set times [measure::column $table time]
foreach name {out top_a top_b bottom_a bottom_b zc lock strobe} {
    set column($name) [measure::column $table $name]
}
set window [measure::column $table v(win)]
set starts [measure::crossings $times $window [expr {$vdd / 2}] rise]
set ends [measure::crossings $times $window [expr {$vdd / 2}] fall]

# The run starts from zero, so a fall before the first transfer is the supply stepping up.
if {[llength $starts] > 0} {
    set first [lindex $starts 0]
    set ends [lmap end $ends {expr {$end > $first ? $end : [continue]}}]
}
if {[llength $starts] == 0 || [llength $starts] != [llength $ends]} {
    error "transfer windows are incomplete"
}

proc reading {bank time} {
    global times column
    list [measure::value_at $times $column(out) $time] [measure::value_at $times $column(top_$bank) $time] \
        [measure::value_at $times $column(bottom_$bank) $time]
}

# TRANSFERS
# Bank A samples the level in the clock before each transfer and is the MDAC with d = 0, so the
# ideal residue is twice what A holds. Bank B samples out and holds the result. The top-plate
# parasitic share comes from A's plates in the 5 ns before they cross, when only out moves.
set errors {}
set shifts {}
set rates {}
set delays {}
set locks {}
foreach start $starts end $ends {
    set from [expr {$start + 8e-9}]
    set cross [lindex [measure::crossings_between $times $column(top_a) 0.0 rise $from $end] 0]
    if {$cross eq ""} {
        error "transfer at [format %.1f [expr {$start * 1e9}]] ns has no crossing"
    }
    set share [measure::parasitic_share {*}[reading a [expr {$cross - 6e-9}]] {*}[reading a [expr {$cross - 1e-9}]]]
    set sampled [measure::held_residue {*}[reading a [expr {$start - 2e-9}]] $share]
    set held [measure::held_residue {*}[reading b [expr {$end - 2e-9}]] $share]

    set half [expr {$vdd / 2}]
    set fire [lindex [measure::crossings_between $times $column(zc) $half rise $from $end] 0]
    set open [lindex [measure::crossings_between $times $column(lock) $half fall $from $end] 0]
    set strobe [lindex [measure::crossings_between $times $column(strobe) $half rise $from $end] 0]
    if {$cross eq "" || $fire eq "" || $open eq "" || $strobe eq ""} {
        error "transfer at [format %.1f [expr {$start * 1e9}]] ns has no crossing, detector, lock or strobe edge"
    }
    set at_cross [measure::value_at $times $column(out) $cross]
    set before [measure::value_at $times $column(out) [expr {$cross - 2e-9}]]
    set at_fire [measure::value_at $times $column(out) $fire]
    set at_lock [measure::value_at $times $column(out) $open]
    set split [measure::transfer_split [expr {2.0 * $sampled}] $at_cross $at_fire $at_lock $held]
    set rate [expr {($at_cross - $before) / 2e-9 * 1e-6}]
    puts [format "residue %+.4f V  rate %.2f mV/ns  detector %.3f ns  lock %.3f ns  share %.3f" \
        $held $rate [expr {($fire - $cross) * 1e9}] [expr {($open - $cross) * 1e9}] $share]
    lappend shifts [expr {1000.0 * ([measure::value_at $times $column(out) $strobe] - $held)}]
    puts [format "  out at the strobe %+.2f mV from the held residue" [lindex $shifts end]]
    puts [format "  error %+.2f mV = crossing %+.2f + detector %+.2f + lock path %+.2f + sampling %+.2f" \
        {*}[lrange $split end end] {*}[lrange $split 0 end-1]]
    lappend errors [lindex $split end]
    lappend rates $rate
    lappend delays [expr {($fire - $cross) * 1e9}]
    lappend locks [expr {($open - $cross) * 1e9}]
}

set sorted [lsort -real $errors]
puts [format "rate_mv_ns = %.3f" [lindex [lsort -real $rates] 0]]
puts [format "zcd_delay_ns = %.3f" [lindex [lsort -real $delays] end]]
puts [format "lock_delay_ns = %.3f" [lindex [lsort -real $locks] end]]
puts [format "transfer_error_mv = %.3f" [measure::worst $errors]]
puts [format "strobe_shift_mv = %.3f" [measure::worst $shifts]]
puts [format "variation_mv = %.3f" [expr {[lindex $sorted end] - [lindex $sorted 0]}]]
