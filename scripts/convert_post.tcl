# Codes of the convert bench and their worst error.
source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[llength $argv] > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set vdd [expr {[llength $argv] > 1 ? [lindex $argv 1] : $env(SIGNOFF_VDD)}]

set table [measure::read_table [file join $directory convert.dat]]
set conversions [measure::conversions $table $vdd]
if {[llength $conversions] != 6} {
    error "expected six conversions, found [llength $conversions]"
}
foreach conversion $conversions {
    lassign $conversion vin code ovr
    puts [format "vin %+.3f V  code %4d  ovr %d" $vin $code $ovr]
}
puts [format "code_error_lsb = %.3f" [measure::code_error_lsb $conversions]]
