source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd
set period 62.5e-9

set table [measure::read_table [file join $directory gain.dat]]
set times [measure::column $table time]
foreach name {out top_a top_b bottom_a bottom_b lock_b} {
    set column($name) [measure::column $table $name]
}

proc reading {bank time} {
    global times column
    list [measure::value_at $times $column(out) $time] [measure::value_at $times $column(top_$bank) $time] \
        [measure::value_at $times $column(bottom_$bank) $time]
}

# Mean residue that a floating bank holds over a window, in 0.5 ns steps, so that a reading does not
# hang on one time step
proc held_mean {bank from to k} {
    set sum 0.0
    set count 0
    for {set time $from} {$time <= $to + 1e-15} {set time [expr {$time + 0.5e-9}]} {
        set sum [expr {$sum + [measure::held_residue {*}[reading $bank $time] $k]}]
        incr count
    }
    return [expr {$sum / $count}]
}

proc first_crossing {name level direction from to} {
    global times column
    set crossing [lindex [measure::crossings_between $times $column($name) $level $direction $from $to] 0]
    if {$crossing eq ""} {
        error "$name does not cross $level between [format %.1f [expr {$from * 1e9}]] and [format %.1f [expr {$to * 1e9}]] ns"
    }
    return $crossing
}

# SEQUENCES
# Sequence s starts at (4s + 1) clocks: sample, A to B, B to A. In each transfer, out at the true
# crossing of the MDAC bank's top plates is (Cs + Cf) / Cf times the charge that bank holds, less
# a fixed term, so the slope over the two levels is the bank's gain, whatever the detector and the
# lock add later. Bank A holds the sampled input, read just before its transfer with its top
# plates within a few mV of the lock level. Bank B holds what it sampled in A to B, read from 2 to
# 10 ns after its lock opens: for the first ns the lock is still turning off and out still kicks,
# and a reading at 0.1 ns put B's gain 0.3 % high. Each bank's parasitic share comes from its own
# transfer, where its floating top plates move by tens of mV before the crossing; after B's lock
# opens they move by a few mV at most, too little to give B's share.
foreach sequence {0 1} {
    set edge_a [expr {(4 * $sequence + 3) * $period}]
    set edge_b [expr {$edge_a + $period}]

    set cross_a [first_crossing top_a 0.0 rise [expr {$edge_a + 8e-9}] $edge_b]
    set share_a [measure::parasitic_share {*}[reading a [expr {$cross_a - 6e-9}]] {*}[reading a [expr {$cross_a - 1e-9}]]]
    lappend held(a) [measure::held_residue {*}[reading a [expr {$edge_a - 0.2e-9}]] $share_a]
    lappend crossed(a) [measure::value_at $times $column(out) $cross_a]

    set open_b [first_crossing lock_b [expr {$vdd / 2}] fall [expr {$edge_a + 8e-9}] $edge_b]
    set cross_b [first_crossing top_b 0.0 rise [expr {$edge_b + 8e-9}] [expr {$edge_b + $period}]]
    set share_b [measure::parasitic_share {*}[reading b [expr {$cross_b - 6e-9}]] {*}[reading b [expr {$cross_b - 1e-9}]]]
    lappend held(b) [held_mean b [expr {$open_b + 2e-9}] [expr {$open_b + 10e-9}] $share_b]
    lappend crossed(b) [measure::value_at $times $column(out) $cross_b]
    lappend shares $share_a $share_b
}

foreach bank {a b} {
    set gain($bank) [measure::slope {*}[lindex $held($bank) 0] {*}[lindex $crossed($bank) 0] {*}[lindex $held($bank) 1] {*}[lindex $crossed($bank) 1]]
    puts [format "bank %s  held %+.5f %+.5f V  out at the crossing %+.5f %+.5f V" \
        $bank {*}$held($bank) {*}$crossed($bank)]
}
puts [format "parasitic share %.4f %.4f %.4f %.4f" {*}$shares]
puts [format "gain_ab = %.5f" $gain(a)]
puts [format "gain_ba = %.5f" $gain(b)]
puts [format "gain = %.5f" $gain(a)]
puts [format "gain = %.5f" $gain(b)]
