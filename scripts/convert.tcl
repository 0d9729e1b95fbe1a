source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] model.tcl]

set setting [characterise::environment]
set folder [dict get $setting folder]
set vdd [dict get $setting vdd]
set root $characterise::root

# TRANSISTOR CONVERSION
# Six DC inputs through the whole circuit and the sequencer, started in the background while the
# blocks are characterised, since the two runs share nothing.
set sequencer [characterise::sequencer_include $folder]
set deck [file join $folder convert.sp]
characterise::write_deck $deck "spazc six DC inputs through the whole circuit and the sequencer" \
    [list [dict get $setting header] [dict get $setting netlist] $root/cells/spazc.spice $sequencer \
         $root/benches/supply.inc $root/benches/convert.inc]
set conversion [characterise::start_run $deck]

# CHARACTERISATION AND MODEL
# The transistor transient is noiseless, so the model that it is compared with runs without noise.
set parameters [characterise::run $setting]
foreach line [dict get $parameters report] {
    puts $line
}
set parameter_file [file join $folder model.params]
characterise::write_parameters $parameter_file $parameters 1 0
model::print_parameters $parameters

characterise::finish_run $conversion $deck
set table [measure::read_table [file join $folder convert.dat]]
set conversions [measure::conversions $table $vdd]
if {[llength $conversions] != 6} {
    error "expected six conversions, found [llength $conversions]"
}

set inputs [lmap conversion $conversions {lindex $conversion 0}]
set modelled [model::convert $parameter_file $inputs [file join $folder model]]

# FIGURES
set difference 0
foreach conversion $conversions result $modelled {
    lassign $conversion vin code ovr
    lassign $result model_vin model_code model_ovr
    puts [format "vin %+.3f V  code %4d  ovr %d  model %4d  ovr %d" $vin $code $ovr $model_code $model_ovr]
    if {$ovr != $model_ovr} {
        error "the model's over-range flag differs from the transistors' at [format %+.3f $vin] V"
    }
    set difference [expr {max($difference, abs($model_code - $code))}]
}
puts [format "code_error_lsb = %.3f" [measure::code_error_lsb $conversions]]
puts [format "model_difference_lsb = %d" $difference]
