source [file join [file dirname [info script]] measure.tcl]

lassign [measure::arguments $argv] directory vdd

set conversions [measure::conversions [measure::read_table [file join $directory range.dat]] $vdd]
if {[llength $conversions] != 2} {
    error "expected two conversions, found [llength $conversions]"
}
lassign [lindex $conversions 0] low_vin low_code low_ovr
lassign [lindex $conversions 1] high_vin high_code high_ovr
if {$low_vin >= 0 || $high_vin <= 0} {
    error "the conversions are not below and above the range"
}
puts [format "vin %+.3f V  code %4d  ovr %d" $low_vin $low_code $low_ovr]
puts [format "vin %+.3f V  code %4d  ovr %d" $high_vin $high_code $high_ovr]
puts "low_code = $low_code"
puts "low_ovr = $low_ovr"
puts "high_code = $high_code"
