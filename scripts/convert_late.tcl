source [file join [file dirname [info script]] characterise.tcl]

set setting [characterise::environment]
set folder [dict get $setting folder]
set vdd [dict get $setting vdd]
set root $characterise::root

set kit_cells [characterise::kit_cells]

# The body of the run: convert_late (0 V, 0 V, -0.44 V) unless another is named, such as
# convert_band (0 V, 0 V and five inputs near +0.40 V), convert_negative (0 V, 0 V and four
# inputs from -0.46 to -0.49 V) or its mirror convert_positive. Its deck is benches/NAME.inc and
# it writes NAME.dat.
set body [expr {$argc > 0 ? [lindex $argv 0] : "convert_late"}]
if {![file exists $root/benches/$body.inc]} {
    error "no bench body benches/$body.inc"
}

# SEQUENCER
# A parameter sequencer_delay (signoff sim ... --at sequencer_delay=1.31n) replaces the d_cosim
# delay, for runs at the ends of the sequencer's delay range.
set sequencer [characterise::sequencer_include $folder]
if {[info exists env(SIGNOFF_SEQUENCER_DELAY)]} {
    set channel [open $sequencer]
    set text [read $channel]
    close $channel
    if {[regsub {(d_cosim [^\n]* delay=)\S+} $text "\\1$env(SIGNOFF_SEQUENCER_DELAY)" text] != 1} {
        error "no d_cosim delay in $sequencer"
    }
    set channel [open $sequencer w]
    puts -nonewline $channel $text
    close $channel
}

# TRANSISTOR CONVERSION
set deck [file join $folder $body.sp]
characterise::write_deck $deck "spazc conversions with the sequencer behind kit cells" \
    [list [dict get $setting header] [dict get $setting netlist] $root/cells/spazc.spice $kit_cells \
         $sequencer $root/benches/sequencer_kit.inc \
         $root/benches/supply.inc $root/benches/macro_kit.inc $root/benches/$body.inc]
characterise::ngspice $deck

# CONTROL DELAY
# From clkb to ma at the start of the first transfer, both at half the supply
set timing [measure::read_table [file join $folder control_delay.dat]]
set times [measure::column $timing time]
set ma_rise [lindex [measure::crossings $times [measure::column $timing v(ma)] [expr {$vdd / 2}] rise] 0]
if {$ma_rise eq ""} {
    error "ma never rises"
}
set clock_rise ""
foreach edge [measure::crossings $times [measure::column $timing v(clkb)] [expr {$vdd / 2}] rise] {
    if {$edge < $ma_rise} {
        set clock_rise $edge
    }
}
if {$clock_rise eq ""} {
    error "no clkb edge before ma rises"
}

# CODES
set table [measure::read_table [file join $folder $body.dat]]
set conversions [measure::conversions $table $vdd]
set expected [dict get {convert_late 3 convert_band 7 convert_negative 6 convert_positive 6} $body]
if {[llength $conversions] != $expected} {
    error "expected $expected conversions, found [llength $conversions]"
}
foreach conversion $conversions {
    lassign $conversion vin code ovr
    puts [format "vin %+.4f V  code %4d  ovr %d" $vin $code $ovr]
}
puts [format "control_delay_ns = %.3f" [expr {($ma_rise - $clock_rise) * 1e9}]]
puts [format "code_error_lsb = %.3f" [measure::code_error_lsb $conversions]]
