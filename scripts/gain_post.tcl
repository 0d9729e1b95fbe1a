source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd

set table [measure::read_table [file join $directory gain.dat]]
set times [measure::column $table time]
foreach name {out top_a top_b bottom_a bottom_b switch_a switch_b ramp} {
    set column($name) [measure::column $table $name]
}

proc reading {bank time} {
    global times column
    list [measure::value_at $times $column(out) $time] [measure::value_at $times $column(top_$bank) $time] \
        [measure::value_at $times $column(bottom_$bank) $time]
}

proc first_crossing {name level direction from to} {
    global times column
    set crossing [lindex [measure::crossings_between $times $column($name) $level $direction $from $to] 0]
    if {$crossing eq ""} {
        error "$name does not cross $level between [format %.1f [expr {$from * 1e9}]] and [format %.1f [expr {$to * 1e9}]] ns"
    }
    return $crossing
}

# TRANSFERS
# A bank's transfer starts where its Cs leave out, and the ramp stops at a fixed time after it.
# The last two transfers of each bank are read; the earlier ones only set up the top-plate level.
# out at the true crossing of the MDAC bank's top plates is (Cs + Cf) / Cf times the charge that
# the bank holds, less a fixed term, so the slope over the two levels is the bank's gain, whatever
# the detector and the lock add later. The charge is read 0.5 ns before the transfer, once the
# input switches and the lock are open, with the top plates within a mV of the lock level.
# The parasitic share comes from the same transfer, where the floating top plates move by tens
# of mV before the crossing.
set stops [measure::crossings $times $column(ramp) [expr {$vdd / 2}] fall]
set margin ""
foreach bank {a b} {
    set starts [measure::crossings $times $column(switch_$bank) [expr {$vdd / 2}] fall]
    if {[llength $starts] < 2} {
        error "bank $bank has [llength $starts] transfers, expected at least 2"
    }
    foreach start [lrange $starts end-1 end] {
        set stop [measure::first_between $stops $start [expr {$start + 100e-9}]]
        set cross [first_crossing top_$bank 0.0 rise [expr {$start + 8e-9}] $stop]
        if {$cross > $stop - 1e-9} {
            error "bank $bank crosses [format %.2f [expr {($stop - $cross) * 1e9}]] ns before the ramp stops, under 1 ns"
        }
        if {$margin eq "" || $stop - $cross < $margin} {
            set margin [expr {$stop - $cross}]
            set latest [expr {$cross - $start}]
        }
        set share [measure::parasitic_share {*}[reading $bank [expr {$cross - 6e-9}]] {*}[reading $bank [expr {$cross - 1e-9}]]]
        lappend held($bank) [measure::held_residue {*}[reading $bank [expr {$start - 0.5e-9}]] $share]
        lappend crossed($bank) [measure::value_at $times $column(out) $cross]
        lappend shares $share
    }
}

foreach bank {a b} {
    set gain($bank) [measure::slope {*}[lindex $held($bank) 0] {*}[lindex $crossed($bank) 0] {*}[lindex $held($bank) 1] {*}[lindex $crossed($bank) 1]]
    puts [format "bank %s  held %+.5f %+.5f V  out at the crossing %+.5f %+.5f V" \
        $bank {*}$held($bank) {*}$crossed($bank)]
}
puts [format "parasitic share %.4f %.4f %.4f %.4f" {*}$shares]
puts [format "latest crossing %.2f ns after its transfer starts, %.2f ns before the ramp stops" \
    [expr {$latest * 1e9}] [expr {$margin * 1e9}]]
puts [format "gain_ab = %.5f" $gain(a)]
puts [format "gain_ba = %.5f" $gain(b)]
puts [format "gain = %.5f" $gain(a)]
puts [format "gain = %.5f" $gain(b)]
