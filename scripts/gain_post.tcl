source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd
set period 62.5e-9

set table [measure::read_table [file join $directory gain.dat]]
set times [measure::column $table time]
foreach name {out top_a top_b bottom_a bottom_b} {
    set column($name) [measure::column $table $name]
}
set vin [measure::column $table vin]

# PLATE CHARGE
proc reading {bank time} {
    global times column
    list [measure::value_at $times $column(out) $time] [measure::value_at $times $column(top_$bank) $time] \
        [measure::value_at $times $column(bottom_$bank) $time]
}

# TRANSFERS
# Sequence s starts at (3s + 1) clocks: bank A is the MDAC for even s, bank B for odd s. Each bank
# holds the level it sampled, read 2 ns before the transfer, where its top plates sit at or within
# a few mV of the lock level. In the transfer, out at the true crossing of its top plates is
# (Cs + Cf) / Cf times that charge less a fixed term, so the slope over two levels is the bank's
# gain, whatever the detector and the lock add later. The parasitic share for the small
# top-plate reading is taken in the 5 ns before the crossing.
proc transfer {bank sequence} {
    global times column period
    set edge [expr {(3 * $sequence + 3) * $period}]
    set window_times {}
    set window_top {}
    foreach time $times top $column(top_$bank) {
        if {$time >= $edge + 8e-9 && $time <= $edge + $period} {
            lappend window_times $time
            lappend window_top $top
        }
    }
    set cross [lindex [measure::crossings $window_times $window_top 0.0 rise] 0]
    if {$cross eq ""} {
        error "bank $bank top plates do not cross in the transfer at [format %.1f [expr {$edge * 1e9}]] ns"
    }
    set share [measure::parasitic_share {*}[reading $bank [expr {$cross - 6e-9}]] {*}[reading $bank [expr {$cross - 1e-9}]]]
    set held [measure::held_residue {*}[reading $bank [expr {$edge - 2e-9}]] $share]
    list $held [measure::value_at $times $column(out) $cross] $share
}

foreach bank {a b} first {0 1} {
    lassign [transfer $bank $first] held_high out_high share_high
    lassign [transfer $bank [expr {$first + 2}]] held_low out_low share_low
    set gain($bank) [measure::slope $held_high $out_high $held_low $out_low]
    puts [format "bank %s  held %+.5f %+.5f V  out at the crossing %+.5f %+.5f V  parasitic share %.4f %.4f" \
        $bank $held_high $held_low $out_high $out_low $share_high $share_low]
}

puts [format "gain_ab = %.5f" $gain(a)]
puts [format "gain_ba = %.5f" $gain(b)]
puts [format "gain = %.5f" $gain(a)]
puts [format "gain = %.5f" $gain(b)]
