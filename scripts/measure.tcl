namespace eval measure {
    variable lsb [expr {1.0 / 1024}]
    variable vr 0.5
}

# ARGUMENTS

# Run folder and supply of a post script: from its arguments when given, else from signoff.
proc measure::arguments {argv} {
    global env
    if {[llength $argv] >= 2} {
        return [lrange $argv 0 1]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "give a run folder and a supply, or run under signoff ($name is not set)"
        }
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
}

# TABLES

# Reads a table written by wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of values.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "table $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "table $path has no columns"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "table $path line $row has [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "table $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "table has no column $name"
    }
    return [dict get $table $name]
}

# EDGES AND VALUES

# Times at which values cross level, by linear interpolation. direction is rise or fall.
proc measure::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous_value < $level && $value >= $level}]
        set down [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Crossings of level by the samples that lie between two times, inclusive.
proc measure::crossings_between {times values level direction from to} {
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    crossings $window_times $window_values $level $direction
}

# First of a list of times that lies between two times.
proc measure::first_between {times from to} {
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            return $time
        }
    }
    error "no edge between [format %.4g $from] and [format %.4g $to] s"
}

proc measure::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "time $time is outside the record ($first to $last)"
    }
    set previous_time $first
    set previous_value [lindex $values 0]
    foreach t [lrange $times 1 end] value [lrange $values 1 end] {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $value
            }
            set fraction [expr {($time - $previous_time) / double($t - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $t
        set previous_value $value
    }
    return $previous_value
}

# Logic level of a column at a time. A level between 10 % and 90 % of vdd is an error.
proc measure::bit_at {table name time vdd} {
    set value [value_at [column $table time] [column $table $name] $time]
    if {$value < 0.1 * $vdd} {
        return 0
    }
    if {$value > 0.9 * $vdd} {
        return 1
    }
    error "$name is [format %.3f $value] V at $time s, neither 0 nor 1"
}

# CODES

# Code on code9 to code0 at a time.
proc measure::code_at {table time vdd} {
    set code 0
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + [bit_at $table v(code$bit) $time $vdd]}]
    }
    return $code
}

# One {vin code ovr} for every rising edge of ready: the input at the last falling edge of sample
# before it, the code 20 ns after it. A ready with no sample edge since the previous ready fails.
proc measure::conversions {table vdd {vin_column vin}} {
    set times [column $table time]
    set samples [crossings $times [column $table v(sample)] [expr {$vdd / 2}] fall]
    set readies [crossings $times [column $table v(ready)] [expr {$vdd / 2}] rise]
    set result {}
    set previous -1.0
    foreach ready $readies {
        set sampled ""
        foreach candidate $samples {
            if {$candidate > $previous && $candidate < $ready} {
                set sampled $candidate
            }
        }
        if {$sampled eq ""} {
            error "ready at $ready s has no sample edge before it"
        }
        set vin [value_at $times [column $table $vin_column] $sampled]
        set read_time [expr {$ready + 20e-9}]
        lappend result [list $vin [code_at $table $read_time $vdd] [bit_at $table v(ovr) $read_time $vdd]]
        set previous $ready
    }
    if {[llength $result] == 0} {
        error "no conversion completed in the record"
    }
    return $result
}

# Worst |(code - code at 0 V) - vin / LSB| over the conversions. One conversion must be of 0 V.
proc measure::code_error_lsb {conversions} {
    variable lsb
    set zero ""
    foreach conversion $conversions {
        lassign $conversion vin code
        if {abs($vin) < 1e-4} {
            set zero $code
        }
    }
    if {$zero eq ""} {
        error "no conversion of 0 V to take the zero code from"
    }
    set worst 0.0
    foreach conversion $conversions {
        lassign $conversion vin code
        set error [expr {abs(($code - $zero) - $vin / $lsb)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# OFFSET AND GAIN

# Input-referred value of a conversion from its nine decisions and the last residue, in mV.
proc measure::input_referred_mv {decisions r9} {
    variable vr
    if {[llength $decisions] != 9} {
        error "offset needs nine decisions, got [llength $decisions]"
    }
    set sum 0.0
    set weight 0.5
    foreach decision $decisions {
        if {$decision ni {-1 0 1}} {
            error "decision '$decision' is not -1, 0 or +1"
        }
        set sum [expr {$sum + $decision * $vr * $weight}]
        set weight [expr {$weight / 2}]
    }
    return [expr {1000.0 * ($sum + $r9 / 512.0)}]
}

proc measure::offset_mv {decisions r9} {
    return [expr {abs([input_referred_mv $decisions $r9])}]
}

# Decision of one transfer from the bank controls at a time: +1 when Cs group 2 of the MDAC bank is
# on the positive references (a_p2 or b_p2), -1 when group 1 is on the negative ones (a_n1 or b_n1).
proc measure::decision_at {table time vdd} {
    set up [expr {[bit_at $table v(a_p2) $time $vdd] | [bit_at $table v(b_p2) $time $vdd]}]
    set down [expr {[bit_at $table v(a_n1) $time $vdd] | [bit_at $table v(b_n1) $time $vdd]}]
    if {$up && $down} {
        error "both reference choices are set at $time s"
    }
    return [expr {$up - $down}]
}

# Residue held by a floating bank, in volts of differential out. With Cs = Cf the top-plate charge
# is (out + bottom) / 2 - top, less the share k top held by the top-plate parasitics.
proc measure::held_residue {out top bottom k} {
    return [expr {($out + $bottom) / 2.0 - $top - $k * $top}]
}

# Parasitic share k from two readings of a floating bank whose top plates moved at constant charge.
proc measure::parasitic_share {out1 top1 bottom1 out2 top2 bottom2} {
    if {$top1 == $top2} {
        error "the top plates did not move between the two readings"
    }
    set charge1 [expr {($out1 + $bottom1) / 2.0 - $top1}]
    set charge2 [expr {($out2 + $bottom2) / 2.0 - $top2}]
    return [expr {($charge2 - $charge1) / double($top2 - $top1)}]
}

# Per-transfer error split by event, in mV: each term is where out stood at one event against
# the one before, from the ideal residue through the true crossing, the detector edge and the
# lock edge to the residue that the sampling bank holds. The last element is their sum.
proc measure::transfer_split {ideal at_cross at_fire at_lock held} {
    foreach value [list $ideal $at_cross $at_fire $at_lock $held] {
        if {![string is double -strict $value]} {
            error "level \"$value\" is not a number"
        }
    }
    set terms {}
    foreach from [list $ideal $at_cross $at_fire $at_lock] to [list $at_cross $at_fire $at_lock $held] {
        lappend terms [expr {1000.0 * ($to - $from)}]
    }
    lappend terms [expr {1000.0 * ($held - $ideal)}]
    return $terms
}

proc measure::slope {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        error "slope of two equal levels"
    }
    return [expr {($y1 - $y2) / double($x1 - $x2)}]
}

proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
