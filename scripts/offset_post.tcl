source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd
set period 62.5e-9

set table [measure::read_table [file join $directory offset.dat]]
set times [measure::column $table time]
set starts [measure::crossings $times [measure::column $table v(win)] [expr {$vdd / 2}] rise]
if {[llength $starts] == 0} {
    error "no transfer in the record"
}
set first [lindex $starts 0]

# DECISIONS
# d_k is on the bank controls through transfer k, read at its middle.
set decisions {}
for {set k 0} {$k < 9} {incr k} {
    lappend decisions [measure::decision_at $table [expr {$first + ($k + 0.5) * $period}] $vdd]
}

# LAST RESIDUE
# r9 on out, 2 ns before the edge that ends transfer 9.
set r9 [measure::value_at $times [measure::column $table out] [expr {$first + 9 * $period - 2e-9}]]

puts "decisions $decisions  r9 [format %.4f $r9] V"
puts [format "offset_signed_mv = %.3f" [measure::input_referred_mv $decisions $r9]]
puts [format "offset_mv = %.3f" [measure::offset_mv $decisions $r9]]
