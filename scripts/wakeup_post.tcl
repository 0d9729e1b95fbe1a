source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd

set table [measure::read_table [file join $directory wakeup.dat]]
set times [measure::column $table time]
set releases [measure::crossings $times [measure::column $table pd] [expr {$vdd / 2}] fall]
if {[llength $releases] != 1} {
    error "expected one release of pd, found [llength $releases]"
}
set release [lindex $releases 0]
set readies [measure::crossings $times [measure::column $table v(ready)] [expr {$vdd / 2}] rise]
set conversions [measure::conversions $table $vdd]
if {[llength $conversions] < 3} {
    error "expected three conversions after the release, found [llength $conversions]"
}
set first [lindex $conversions 0 1]
set settled [lindex $conversions 2 1]
foreach conversion $conversions {
    puts [format "code %4d  ovr %d" [lindex $conversion 1] [lindex $conversion 2]]
}
puts [format "first_code_error_lsb = %d" [expr {abs($first - $settled)}]]
puts [format "first_code_us = %.3f" [expr {([lindex $readies 0] - $release) * 1e6}]]
