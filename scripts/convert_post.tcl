source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd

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
