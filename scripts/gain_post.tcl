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

# While a bank is the MDAC and the ramp runs, only out moves, so its top plates move at constant
# charge, which gives k. Both readings fall after the preset and well before the crossing.
proc parasitic {bank clock} {
    measure::parasitic_share {*}[reading $bank [expr {$clock + 4e-9}]] {*}[reading $bank [expr {$clock + 14e-9}]]
}

proc residue {bank time k} {
    measure::held_residue {*}[reading $bank $time] $k
}

# RESIDUES
# Sequences 1 and 3 are measured. Sequence s samples in clock 4s + 1, transfers A to B in
# clock 4s + 2 and B to A in clock 4s + 3. Each residue is read 2 ns before the next clock edge.
foreach sequence {1 3} {
    set base [expr {4 * $sequence * $period}]
    set k_a [parasitic a [expr {$base + 2 * $period}]]
    set k_b [parasitic b [expr {$base + 3 * $period}]]
    lappend factors $k_a $k_b
    lappend inputs [measure::value_at $times $vin [expr {$base + 1.5 * $period}]]
    lappend sampled [residue a [expr {$base + 2 * $period - 2e-9}] $k_a]
    lappend first [residue b [expr {$base + 3 * $period - 2e-9}] $k_b]
    lappend second [residue a [expr {$base + 4 * $period - 2e-9}] $k_a]
}
set gain_ab [measure::slope [lindex $sampled 0] [lindex $first 0] [lindex $sampled 1] [lindex $first 1]]
set gain_ba [measure::slope [lindex $first 0] [lindex $second 0] [lindex $first 1] [lindex $second 1]]

puts [format "levels %+.4f %+.4f V  held on A %+.5f %+.5f V  on B %+.5f %+.5f V  on A %+.5f %+.5f V" \
    {*}$inputs {*}$sampled {*}$first {*}$second]
puts [format "top-plate parasitic share %.4f %.4f %.4f %.4f" {*}$factors]
puts [format "gain_ab = %.5f" $gain_ab]
puts [format "gain_ba = %.5f" $gain_ba]
puts [format "gain = %.5f" $gain_ab]
puts [format "gain = %.5f" $gain_ba]
