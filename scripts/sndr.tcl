source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] model.tcl]

set setting [characterise::environment]
set folder [dict get $setting folder]

# CHARACTERISATION
set parameters [characterise::run $setting]
foreach line [dict get $parameters report] {
    puts $line
}
set parameter_file [file join $folder model.params]
characterise::write_parameters $parameter_file $parameters 1
model::print_parameters $parameters

# SINE AT -1 DBFS
# The 1 dB below full scale leaves room for the whole offset limit before the sine clips.
set result [model::sine $parameter_file -1.0 [file join $folder sine]]
puts [format "signal in bin %d, largest spur in bin %d" [dict get $result signal_bin] [dict get $result spur_bin]]
puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
puts [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
puts [format "enob = %.2f" [dict get $result enob]]
