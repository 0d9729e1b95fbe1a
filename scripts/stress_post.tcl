# Largest terminal voltages in spazc_bank under the stress bench.
source [file join [file dirname [info script]] stress.tcl]

lassign [measure::arguments $argv] directory vdd

set cell cells/spazc_bank.spice
set devices [stress::devices $cell spazc_bank]
set wiring [stress::wiring [file join $directory run.sp] xdut $cell spazc_bank]
set table [measure::read_table [file join $directory stress.dat]]

# HELD STATES AND PRESET
# The 1.5 ns after each control edge of the deck are left out. The whole record follows.
set edges {5 24 25 26 36 36.5 46 46.5 56}
set skip {}
foreach edge $edges {
    lappend skip [list [expr {$edge * 1e-9}] [expr {($edge + 1.5) * 1e-9}]]
}
set held [stress::worst $table $devices $wiring xdut $skip]
set whole [stress::worst $table $devices $wiring xdut]

foreach kind {gs gd ds} name {gate-source gate-drain drain-source} {
    lassign [dict get $held $kind] volts device
    puts [format "stress_v%s_v = %.4f" $kind $volts]
    puts "largest $name voltage while held on $device"
}
foreach kind {gs gd ds} name {gate-source gate-drain drain-source} {
    lassign [dict get $whole $kind] volts device
    puts [format "switching_v%s_v = %.4f" $kind $volts]
    puts "largest $name voltage over the whole record on $device"
}
puts "stress_devices = [llength $devices]"
