# Largest terminal voltages in spazc_ramp and spazc_boot under the out stress bench.
source [file join [file dirname [info script]] stress.tcl]

namespace eval stress_out {
    variable limit 1.32
    variable margin 0.005
    variable on_current 1e-6
}

# Largest figures over several instances of one cell, as stress::worst gives them, with each
# device named INSTANCE.DEVICE.
proc stress_out::worst_of {table devices deck path name instances {skip {}}} {
    set result [dict create gs {-1 ""} gd {-1 ""} ds {-1 ""}]
    foreach instance $instances {
        set wiring [stress::wiring $deck $instance $path $name]
        set worst [stress::worst $table $devices $wiring $instance $skip]
        foreach kind {gs gd ds} {
            lassign [dict get $worst $kind] volts device
            if {$volts > [lindex [dict get $result $kind] 0]} {
                dict set result $kind [list $volts $instance.$device]
            }
        }
    }
    return $result
}

# Name of the state that holds a time, from a list of {from to name} in s.
proc stress_out::state_at {states time} {
    foreach state $states {
        lassign $state from to name
        if {$time >= $from && $time < $to} {
            return $name
        }
    }
    error "no state holds [format %.4g $time] s"
}

# Drain current column of a device, whatever its model.
proc stress_out::current_column {table instance device} {
    set pattern [string tolower "@n.$instance.$device.*"]
    set names [lsearch -all -inline -glob [dict keys $table] $pattern]
    if {[llength $names] != 1} {
        error "no single drain current column for $instance.$device"
    }
    return [lindex $names 0]
}

# Every device, kind and state in which a terminal voltage exceeds limit, as
# {device kind state volts amperes}: the largest voltage and the largest |Id| over the samples
# beyond the limit.
proc stress_out::over_limit {table devices wiring instance states limit} {
    set times [measure::column $table time]
    set found [dict create]
    foreach device $devices {
        lassign $device name drain gate source
        set d [stress::node_values $table $wiring $instance $drain]
        set g [stress::node_values $table $wiring $instance $gate]
        set s [stress::node_values $table $wiring $instance $source]
        set currents [measure::column $table [current_column $table $instance $name]]
        foreach time $times vd $d vg $g vs $s current $currents {
            foreach kind {gs gd ds} value [list [expr {abs($vg - $vs)}] [expr {abs($vg - $vd)}] [expr {abs($vd - $vs)}]] {
                if {$value <= $limit} {
                    continue
                }
                set key [list $instance.$name $kind [state_at $states $time]]
                if {![dict exists $found $key]} {
                    dict set found $key [list 0.0 0.0]
                }
                lassign [dict get $found $key] volts amperes
                dict set found $key [list [expr {max($volts, $value)}] [expr {max($amperes, abs($current))}]]
            }
        }
    }
    set result {}
    dict for {key value} $found {
        lappend result [concat $key $value]
    }
    return $result
}

# RUN
if {[file tail [info script]] eq [file tail $argv0]} {
    lassign [measure::arguments $argv] directory vdd
    set deck [file join $directory run.sp]
    set table [measure::read_table [file join $directory stress_out.dat]]
    set currents [measure::read_table [file join $directory stress_out_ids.dat]]
    if {[measure::column $currents time] ne [measure::column $table time]} {
        error "the voltage and current tables have different time points"
    }
    set table [dict merge $table $currents]

    # STATES AND EDGES
    # The 1.5 ns after each control edge and each step of the held out level are left out of the
    # held figures. The preset's pull of out to the rails falls inside them.
    set states {}
    foreach {from to name} {
        0 15 {out held, outp at vss, inp high}
        15 16 {out released}
        16 46 {tracking, inp high}
        46 47 {holding}
        47 49.5 {preset}
        49.5 103.5 {ramp}
        103.5 110 {stopped}
        110 120 {out held, outp at vdd}
        120 130 {out held, outp at vdd, run high}
        130 135 {out held, outp at vdd}
        135 145 {out held, outp at vss}
        145 155 {out held, outp at vss, run high}
        155 160 {out held, outp at vss}
        160 170 {out held, outp at vdd, inp low}
        170 171 {out released}
        171 201 {tracking, inp low}
        201 202 {holding}
        202 204.5 {preset}
        204.5 258.5 {ramp}
        258.5 265 {stopped}
        265 266 {out held, outp at vss}
        266 290 {power-down, outp at vss}
        290 330 {wake-up, outp at vss}
        330 370 {out held, outp at vdd}
        370 396 {power-down, outp at vdd}
    } {
        lappend states [list [expr {$from * 1e-9}] [expr {$to * 1e-9}] $name]
    }
    set skip {}
    foreach edge {15 16 46 47 49 49.5 103.5 110 120 130 135 145 155 160 162 170 171 201 202 204 204.5
            258.5 265 266 290 330 370} {
        lappend skip [list [expr {$edge * 1e-9}] [expr {($edge + 1.5) * 1e-9}]]
    }

    # FIGURES
    # Out is held through 50 ohm, so a rail-to-rail device reads up to a few mV over vdd while the
    # ramp pushes into the hold. Devices within the margin over the limit are named but not counted.
    set limit $stress_out::limit
    set counted [expr {$limit + $stress_out::margin}]
    set blocks {
        ramp cells/spazc_ramp.spice spazc_ramp {xramp}
        boot cells/spazc_boot.spice spazc_boot {xbootp xbootn}
    }
    set over {}
    set held_peak [dict create]
    foreach {prefix path name instances} $blocks {
        set devices [stress::devices $path $name]
        set held [stress_out::worst_of $table $devices $deck $path $name $instances $skip]
        set whole [stress_out::worst_of $table $devices $deck $path $name $instances]
        foreach kind {gs gd ds} words {gate-source gate-drain drain-source} {
            lassign [dict get $held $kind] volts device
            puts [format "%s_stress_v%s_v = %.4f" $prefix $kind $volts]
            puts "largest $words voltage while held on $device"
        }
        foreach kind {gs gd ds} words {gate-source gate-drain drain-source} {
            lassign [dict get $whole $kind] volts device
            puts [format "%s_switching_v%s_v = %.4f" $prefix $kind $volts]
            puts "largest $words voltage over the whole record on $device"
        }
        puts "${prefix}_stress_devices = [expr {[llength $devices] * [llength $instances]}]"

        set count 0
        foreach instance $instances {
            set wiring [stress::wiring $deck $instance $path $name]
            foreach device $devices {
                set peaks [stress::worst $table [list $device] $wiring $instance $skip]
                set beyond 0
                foreach kind {gs gd ds} {
                    set volts [lindex [dict get $peaks $kind] 0]
                    dict set held_peak [list $instance.[lindex $device 0] $kind] $volts
                    if {$volts > $counted} {
                        set beyond 1
                    }
                }
                incr count $beyond
            }
            lappend over {*}[stress_out::over_limit $table $devices $wiring $instance $states $limit]
        }
        puts "${prefix}_devices_over = $count"
    }

    # DEVICES OVER THE LIMIT
    # One line for each device and kind: the largest voltage and the state where it falls, the
    # largest voltage while held, and the largest |Id| while beyond the limit.
    set worst [dict create]
    foreach entry $over {
        lassign $entry device kind state volts amperes
        set key [list $device $kind]
        if {![dict exists $worst $key]} {
            dict set worst $key [list $state $volts $amperes]
            continue
        }
        lassign [dict get $worst $key] worst_state worst_volts worst_amperes
        if {$volts > $worst_volts} {
            set worst_state $state
            set worst_volts $volts
        }
        dict set worst $key [list $worst_state $worst_volts [expr {max($amperes, $worst_amperes)}]]
    }
    set listed {}
    set near {}
    foreach key [lsort [dict keys $worst]] {
        lassign $key device kind
        lassign [dict get $worst $key] state volts amperes
        if {$volts <= $counted} {
            lappend near $device
            continue
        }
        lappend listed $device
        set words [dict get {gs gate-source gd gate-drain ds drain-source} $kind]
        set current [expr {$amperes > $stress_out::on_current ? "carries current" : "no current"}]
        puts [format "over %.2f V: %s %s %.3f V in %s, %.3f V held, |Id| up to %.3g A, %s" $limit \
            $device $words $volts $state [dict get $held_peak $key] $amperes $current]
    }
    set near [lsort -unique [lmap device $near {expr {$device in $listed ? [continue] : $device}}]]
    puts [format "within %.0f mV over %.2f V: %s" [expr {$stress_out::margin * 1000}] $limit $near]
}
