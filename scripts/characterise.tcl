source [file join [file dirname [info script]] measure.tcl]

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 62.5e-9
    variable edge 0.1e-9
    variable boltzmann 1.380649e-23

    # Inputs of the transfer run, three conversions through the sequencer. Their residues take d = 0
    # in both directions at levels of both signs at every corner, and none of them is an input that
    # convert compares.
    variable inputs {0.29 -0.36 0.07}

    # First transfer clock of the first conversion after pd falls at 20 ns, and the spacing of
    # conversions, as the sequencer runs them
    variable first_transfer 375e-9
    variable conversion 1000e-9

    # Sampling capacitance a side, Cs and Cf of the sampling bank
    variable sample_cap 0.8e-12

    # The detector must fire by 57 ns into a transfer clock, and each ramp source needs about
    # 0.26 V across it, so out reaches the smaller of the two limits.
    variable deadline 57e-9
    variable headroom 0.26
}

# RUN FOLDER AND NGSPICE

# Corner, supply, temperature, folder and the two files of a command bench, from signoff's variables.
proc characterise::environment {} {
    global env
    set result {}
    foreach {key name} {corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP folder SIGNOFF_DIR
                        header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set: run this command under signoff"
        }
        dict set result $key $env($name)
    }
    return $result
}

# A deck of the header, the cells and the given parts, which are file paths or text.
proc characterise::write_deck {path title includes {text ""}} {
    set channel [open $path w]
    puts $channel $title
    foreach file $includes {
        puts $channel ".include \"$file\""
    }
    puts $channel $text
    puts $channel ".end"
    close $channel
}

# Runs ngspice in the deck's folder. A run that stops, or prints an error, fails here.
proc characterise::ngspice {deck} {
    finish_run [start_run $deck] $deck
}

# Starts ngspice in the background and returns a channel; finish_run waits for it.
proc characterise::start_run {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    return [open "|sh -c {cd '$folder' && ngspice -b '[file tail $deck]' > '$log' 2>&1; echo \$?}" r]
}

proc characterise::finish_run {channel deck} {
    set status [string trim [read $channel]]
    close $channel
    set log [file rootname $deck].log
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted} {no such vector}} {
        if {[regexp $pattern $text line]} {
            error "ngspice stopped on [file tail $deck]: $line (see $log)"
        }
    }
    if {$status ne "0"} {
        error "ngspice exited with $status on [file tail $deck] (see $log)"
    }
    return $text
}

# The sequencer's d_cosim include, with the Icarus image linked into the run folder: ngspice lowers
# the case of a path in sim_args, so the image is named by a short lower-case link.
proc characterise::sequencer_include {folder} {
    variable root
    set image [file join $root build spazc_seq.vvp]
    if {![file exists $image]} {
        error "no sequencer image at $image: run make rtl"
    }
    set link [file join $folder sequencer.vvp]
    set path [file join $folder sequencer.inc]
    if {[file exists $path]} {
        return $path
    }
    file delete $link
    file link -symbolic $link $image
    set channel [open [file join $root benches sequencer.inc]]
    set text [read $channel]
    close $channel
    if {[string first {$ROOT/build/spazc_seq.vvp} $text] < 0} {
        error "benches/sequencer.inc does not name \$ROOT/build/spazc_seq.vvp"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list {$ROOT/build/spazc_seq.vvp} ./sequencer.vvp] $text]
    close $channel
    return $path
}

# The kit's standard-cell netlist, for benches that put kit cells around the macro.
proc characterise::kit_cells {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $path]} {
        error "no kit standard cells at $path"
    }
    return $path
}

# TRANSFER RUN INPUT

# Piecewise-linear text from a list of {time value}, each change taking one edge.
proc characterise::pwl {changes initial} {
    variable edge
    set points [list 0 $initial]
    set value $initial
    foreach change $changes {
        lassign $change time next
        if {$next == $value} continue
        lappend points [format %.7e $time] $value [format %.7e [expr {$time + $edge}]] $next
        set value $next
    }
    return "pwl([join $points { }])"
}

# The input moves in the idle clocks, 200 ns before each sample clock, and the run ends 2.5 ns
# after the last transfer clock.
proc characterise::input_sources {vdd} {
    variable inputs
    variable first_transfer
    variable conversion
    variable period
    set positive {}
    set negative {}
    set k 0
    foreach level $inputs {
        set time [expr {$k == 0 ? 0.0 : $first_transfer + $k * $conversion - $period - 200e-9}]
        lappend positive [list $time [expr {$vdd / 2.0 + $level / 2.0}]]
        lappend negative [list $time [expr {$vdd / 2.0 - $level / 2.0}]]
        incr k
    }
    set stop [expr {$first_transfer + ($k - 1) * $conversion + 9 * $period + 2.5e-9}]
    set text "vinp in_p 0 [pwl [lrange $positive 1 end] [lindex $positive 0 1]]\n"
    append text "vinn in_n 0 [pwl [lrange $negative 1 end] [lindex $negative 0 1]]\n"
    append text ".csparam tstop=[format %.7e $stop]\n"
    return $text
}

# TRANSFER RUN ANALYSIS

proc characterise::reading {bank time} {
    variable times
    variable column
    list [measure::value_at $times $column(out) $time] [measure::value_at $times $column(top_$bank) $time] \
        [measure::value_at $times $column(bottom_$bank) $time]
}

proc characterise::first_crossing {name level direction from to} {
    variable times
    variable column
    set crossing [lindex [measure::crossings_between $times $column($name) $level $direction $from $to] 0]
    if {$crossing eq ""} {
        error "$name does not cross $level between [format %.1f [expr {$from * 1e9}]] and [format %.1f [expr {$to * 1e9}]] ns"
    }
    return $crossing
}

proc characterise::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Least-squares slope of y against x
proc characterise::fit_slope {xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "a slope needs two or more pairs"
    }
    set x0 [mean $xs]
    set y0 [mean $ys]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator [expr {$numerator + ($x - $x0) * ($y - $y0)}]
        set denominator [expr {$denominator + ($x - $x0) ** 2}]
    }
    if {$denominator == 0.0} {
        error "a slope of equal levels"
    }
    return [expr {$numerator / $denominator}]
}

# One transfer: the true crossing of the MDAC bank's plates, its parasitic share, the detector,
# lock and strobe edges, and out at each. mdac is a or b, the sampling bank the other.
proc characterise::transfer {mdac start vdd} {
    variable period
    variable times
    variable column
    set from [expr {$start + 8e-9}]
    set end [expr {$start + $period}]
    set half [expr {$vdd / 2.0}]
    set sampling [expr {$mdac eq "a" ? "b" : "a"}]
    set cross [first_crossing top_$mdac 0.0 rise $from $end]
    set share [measure::parasitic_share {*}[reading $mdac [expr {$cross - 6e-9}]] {*}[reading $mdac [expr {$cross - 1e-9}]]]
    set fire [first_crossing zc $half rise $from $end]
    set open [first_crossing lock_$sampling $half fall $from $end]
    set strobe [first_crossing strobe $half rise $from $end]
    set before [measure::value_at $times $column(out) [expr {$cross - 2e-9}]]
    set at_cross [measure::value_at $times $column(out) $cross]
    dict create start $start end $end cross $cross share $share fire $fire open $open strobe $strobe \
        at_cross $at_cross rate [expr {($at_cross - $before) / 2e-9}] \
        at_strobe [measure::value_at $times $column(out) $strobe] \
        common [measure::value_at $times $column(common) $strobe]
}

# Least-squares line through {x y} points, as {offset slope}; one point gives a constant.
proc characterise::fit_line {points} {
    if {[llength $points] == 1} {
        return [list [lindex $points 0 1] 0.0]
    }
    set slope [fit_slope [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]]
    set x0 [mean [lmap point $points {lindex $point 0}]]
    set y0 [mean [lmap point $points {lindex $point 1}]]
    list [expr {$y0 - $slope * $x0}] $slope
}

# Gains, per-transfer errors against output level, sampling error, strobe shift and the common
# mode at the strobe, from the record of the transfer run. Every transfer of both conversions is
# read: the MDAC bank's charge 2 ns before its clock, the true crossing of its plates, and the
# sampling bank's charge 2 ns before the clock ends.
proc characterise::analyse {path vdd} {
    variable period
    variable deadline
    variable headroom
    variable inputs
    variable first_transfer
    variable conversion
    variable times
    variable column
    set table [measure::read_table $path]
    set times [measure::column $table time]
    foreach name {vin out common top_a top_b bottom_a bottom_b zc lock_a lock_b strobe} {
        set column($name) [measure::column $table $name]
    }

    set transfers {}
    for {set n 0} {$n < [llength $inputs]} {incr n} {
        for {set k 0} {$k < 9} {incr k} {
            set start [expr {$first_transfer + $n * $conversion + $k * $period}]
            set middle [expr {$start + 20e-9}]
            set mdac [expr {[measure::bit_at $table v(ma) $middle $vdd] ? "a" : "b"}]
            if {[measure::bit_at $table v(m$mdac) $middle $vdd] != 1 || ($mdac eq "a") != ($k % 2 == 0)} {
                error "transfer [expr {$k + 1}] of conversion [expr {$n + 1}] has no single MDAC bank"
            }
            set d [expr {[measure::bit_at $table v(${mdac}_p2) $middle $vdd] - [measure::bit_at $table v(${mdac}_n1) $middle $vdd]}]
            lappend transfers [list $n $k $mdac $d [transfer $mdac $start $vdd]]
        }
    }

    # Each bank's share is the mean over its own transfers, so that every reading of it uses one value.
    foreach bank {a b} {
        set share($bank) [mean [lmap item $transfers {
            expr {[lindex $item 2] eq $bank ? [dict get [lindex $item 4] share] : [continue]}}]]
    }

    set sample_errors {}
    set readings {}
    foreach item $transfers {
        lassign $item n k mdac d record
        set sampling [expr {$mdac eq "a" ? "b" : "a"}]
        set start [dict get $record start]
        set before [measure::held_residue {*}[reading $mdac [expr {$start - 2e-9}]] $share($mdac)]
        set after [measure::held_residue {*}[reading $sampling [expr {[dict get $record end] - 2e-9}]] $share($sampling)]
        if {$k == 0} {
            lappend sample_errors [expr {$before - [measure::value_at $times $column(vin) [expr {$start - 2e-9}]]}]
        }
        lappend readings [list [expr {$mdac eq "a" ? "ab" : "ba"}] $d $before $after $record]
    }

    # GAINS
    # At the true crossing out = G held - (G - 1) d Vr - c_d, where c_d holds whatever the reference
    # switches add for each d, so the gain is the slope of out - d Vr against held - d Vr with an
    # intercept of its own for each d.
    foreach direction {ab ba} {
        set groups {}
        foreach reading $readings {
            lassign $reading kind d before after record
            if {$kind eq $direction} {
                dict lappend groups $d [list [expr {$before - $d * 0.5}] [expr {[dict get $record at_cross] - $d * 0.5}]]
            }
        }
        set numerator 0.0
        set denominator 0.0
        dict for {d pairs} $groups {
            set x0 [mean [lmap pair $pairs {lindex $pair 0}]]
            set y0 [mean [lmap pair $pairs {lindex $pair 1}]]
            foreach pair $pairs {
                lassign $pair x y
                set numerator [expr {$numerator + ($x - $x0) * ($y - $y0)}]
                set denominator [expr {$denominator + ($x - $x0) ** 2}]
            }
        }
        if {$denominator < 0.002} {
            error "the transfer run's $direction levels span too little for a gain"
        }
        set gain($direction) [expr {$numerator / $denominator}]
    }

    # PER-TRANSFER ERROR
    # Against r = G r - (G - 1) d Vr at the output level, by direction and d. Each table is a line
    # fitted through its points, written at the ends of their range.
    set points {}
    set shifts {}
    set commons {}
    set reaches {}
    set report {}
    foreach reading $readings {
        lassign $reading direction d before after record
        set level [expr {$gain($direction) * $before - ($gain($direction) - 1.0) * $d * 0.5}]
        set error [expr {$after - $level}]
        dict lappend points "$direction $d" [list $level $error]
        lappend shifts [expr {[dict get $record at_strobe] - $after}]
        lappend commons [dict get $record common]
        set rate [dict get $record rate]
        lappend reaches [expr {[dict get $record at_cross] + $rate * ([dict get $record start] + $deadline - [dict get $record cross])}]
        lappend report [format "%s d %+d  held %+.4f V  out %+.4f V  error %+.2f mV  rate %.1f mV/ns  detector %.3f ns  lock %.3f ns  common %+.1f mV" \
            $direction $d $before $after [expr {1000.0 * $error}] [expr {$rate * 1e-6}] \
            [expr {([dict get $record fire] - [dict get $record cross]) * 1e9}] \
            [expr {([dict get $record open] - [dict get $record cross]) * 1e9}] \
            [expr {1000.0 * ([dict get $record common] - $vdd / 2.0)}]]
    }
    set errors {}
    dict for {key values} $points {
        if {[lindex $key 1] == 0 && [llength $values] < 2} {
            error "the transfer run has [llength $values] d = 0 transfers for [lindex $key 0], too few for a table"
        }
        lassign [fit_line $values] offset slope
        set levels [lmap point $values {lindex $point 0}]
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        set rows [list [list $low [expr {$offset + $slope * $low}]]]
        if {$high > $low} {
            lappend rows [list $high [expr {$offset + $slope * $high}]]
        }
        dict set errors $key $rows
    }

    dict create gain_ab $gain(ab) gain_ba $gain(ba) share_a $share(a) share_b $share(b) errors $errors \
        sample_offset [mean $sample_errors] strobe_shift [mean $shifts] common [mean $commons] \
        out_high [expr {min([tcl::mathfunc::min {*}$reaches], $vdd - 2.0 * $headroom)}] report $report
}

# SUB-ADC THRESHOLDS
# A coarse staircase through 40 to 260 mV on each side, then a fine one through the step where each
# comparator changed. The thresholds follow out's common mode, which the caller gives.

proc characterise::threshold_sources {common levels} {
    variable period
    set positive {}
    set negative {}
    set k 0
    foreach level $levels {
        lappend positive [list [expr {$k * $period}] [expr {$common + $level / 2.0}]]
        lappend negative [list [expr {$k * $period}] [expr {$common - $level / 2.0}]]
        incr k
    }
    set text "vdrivep drivep 0 [pwl [lrange $positive 1 end] [lindex $positive 0 1]]\n"
    append text "vdriven driven 0 [pwl [lrange $negative 1 end] [lindex $negative 0 1]]\n"
    append text ".csparam tstop=[format %.7e [expr {$k * $period}]]\n"
    return $text
}

proc characterise::ramp {from step count} {
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [expr {$from + $k * $step}]
    }
    return $levels
}

# Decisions of hi and lo on each level, read 15 ns into each strobe.
proc characterise::decisions {path vdd count} {
    variable period
    set table [measure::read_table $path]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {40e-9 + $k * $period + 15e-9}]
        lappend result [list [measure::bit_at $table v(hi) $time $vdd] [measure::bit_at $table v(lo) $time $vdd]]
    }
    return $result
}

# Index of the one change from 0 to 1 in a list of decisions; anything else fails.
proc characterise::change {name values} {
    set at [lsearch -exact $values 1]
    if {$at <= 0 || [lsearch -exact [lrange $values $at end] 0] >= 0} {
        error "the $name comparator does not change exactly once on its staircase: $values"
    }
    return $at
}

proc characterise::thresholds {folder header netlist common vdd} {
    variable root
    set steps {{0.04 0.01 23} {0 0.001 11}}
    set high_from 0.04
    set low_from 0.04
    foreach pass {coarse fine} setting $steps {
        lassign $setting from step count
        if {$pass eq "fine"} {
            set from_high $high_from
            set from_low $low_from
        } else {
            set from_high $from
            set from_low $from
        }
        set up [ramp $from_high $step $count]
        set down [lmap level [ramp $from_low $step $count] {expr {-$level}}]
        set deck [file join $folder thresholds_$pass.sp]
        write_deck $deck "spazc sub-ADC thresholds for the model, $pass" [list $header $netlist] \
            "[threshold_sources $common [concat $up $down]]\n.include \"$root/benches/thresholds.inc\""
        ngspice $deck
        file rename -force [file join $folder thresholds.dat] [file join $folder thresholds_$pass.dat]
        set decided [decisions [file join $folder thresholds_$pass.dat] $vdd [expr {2 * $count}]]
        set high [change hi [lmap pair [lrange $decided 0 [expr {$count - 1}]] {lindex $pair 0}]]
        set low [change lo [lmap pair [lrange $decided $count end] {lindex $pair 1}]]
        # The fine pass starts one coarse step below each change.
        set high_from [expr {$from_high + ($high - 1) * $step}]
        set low_from [expr {$from_low + ($low - 1) * $step}]
        set threshold_high [expr {$from_high + ($high - 0.5) * $step}]
        set threshold_low [expr {-($from_low + ($low - 0.5) * $step)}]
    }
    list $threshold_high $threshold_low
}

# DETECTOR NOISE

proc characterise::detector_noise_uv {text} {
    if {![regexp {detector noise ([-+0-9.eE]+) uV} $text -> value] || ![string is double -strict $value]} {
        error "the noise run printed no detector noise"
    }
    return $value
}

# WHOLE CHARACTERISATION
# Runs the transfer, threshold and noise decks in the command's folder and returns the model's
# parameters as a dict, with the report lines under report.
proc characterise::run {setting} {
    variable root
    variable sample_cap
    set folder [dict get $setting folder]
    set vdd [dict get $setting vdd]
    set header [dict get $setting header]
    set netlist [dict get $setting netlist]

    # trap stopped once at ff_hot with "timestep too small" on vrefp, in a run of this kind driven
    # by bench sources. Such a run is taken again with gear, which damps what trap rings on, and
    # says so.
    set deck [file join $folder characterise.sp]
    set parts [list $header $netlist $root/cells/spazc.spice [sequencer_include $folder] $root/benches/supply.inc]
    set body "[input_sources $vdd]\n.include \"$root/benches/characterise.inc\""
    write_deck $deck "spazc three conversions read transfer by transfer for the model" $parts $body
    if {[catch {ngspice $deck} message]} {
        if {![string match "*Timestep too small*" $message]} {
            error $message
        }
        puts "the transfer run stalled with trap, so it runs again with gear (trap's log is characterise_trap.log)"
        file rename -force [file rootname $deck].log [file rootname $deck]_trap.log
        write_deck $deck "spazc three conversions read transfer by transfer for the model, gear" $parts \
            ".options method=gear\n$body"
        ngspice $deck
    }
    set result [analyse [file join $folder characterise.dat] $vdd]

    lassign [thresholds $folder $header $netlist [dict get $result common] $vdd] high low
    dict set result threshold_hi $high
    dict set result threshold_lo $low

    # KLU breaks .noise, so this deck takes ngspice's default solver.
    set deck [file join $folder detector_noise.sp]
    write_deck $deck "spazc detector noise for the model" \
        [list $header $root/cells/spazc_zcd.spice $root/cells/spazc_bias.spice] \
        ".options sparse\n.include \"$root/benches/detector_noise.inc\""
    set noise [detector_noise_uv [ngspice $deck]]
    dict set result detector_input_noise $noise
    # At the residue the detector's input noise is multiplied by 1 / beta = 2 (1 + k).
    dict set result detector_noise [expr {$noise * 1e-6 * 2.0 * (1.0 + [dict get $result share_a])}]
    dict set result sample_cap $sample_cap
    dict set result temperature [dict get $setting temp]
    dict set result out_low [expr {-$vdd}]
    return $result
}

# Parameter file of the model. Without noise, kT/C and the detector's noise are left out, for a
# comparison with transistor transients, in which ngspice's devices are silent.
proc characterise::write_parameters {path parameters seed {noise 1}} {
    if {!$noise} {
        dict set parameters sample_cap 0
        dict set parameters detector_noise 0
    }
    set channel [open $path w]
    puts $channel "# Measured at one corner by scripts/characterise.tcl"
    foreach name {gain_ab gain_ba threshold_hi threshold_lo strobe_shift sample_offset sample_cap temperature
                  detector_noise out_high out_low} {
        puts $channel [format "%-15s %.8g" $name [dict get $parameters $name]]
    }
    puts $channel [format "%-15s %.8g" vr 0.5]
    puts $channel [format "%-15s %d" seed $seed]
    foreach direction {ab ba} {
        foreach d {-1 0 1} suffix {_down "" _up} {
            if {![dict exists $parameters errors "$direction $d"]} continue
            foreach row [lsort -real -index 0 [dict get $parameters errors "$direction $d"]] {
                puts $channel [format "error_%s%s %+.6f %+.6e" $direction $suffix {*}$row]
            }
        }
    }
    close $channel
}
