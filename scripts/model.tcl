source [file join [file dirname [info script]] dft.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Runs the model on a list of inputs (V, differential) and returns {vin code ovr} for each.
proc model::convert {parameters inputs stem} {
    variable root
    set image [file join $root build model_run.vvp]
    if {![file exists $image]} {
        error "no model image at $image: run make rtl"
    }
    set channel [open $stem.inputs w]
    foreach vin $inputs {
        puts $channel [format %.9f $vin]
    }
    close $channel
    file delete $stem.codes
    if {[catch {exec vvp -n $image +params=$parameters +inputs=$stem.inputs +codes=$stem.codes > $stem.log 2>@1} message]} {
        error "the model stopped: $message (see $stem.log)"
    }
    set channel [open $stem.codes]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != [llength $inputs]} {
        error "the model gave [llength $lines] codes for [llength $inputs] inputs"
    }
    set result {}
    foreach line $lines {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is integer -strict [lindex $line 1]] || [lindex $line 2] ni {0 1}} {
            error "the model wrote a garbled line: $line"
        }
        lappend result $line
    }
    return $result
}

# The parameters as figures of the run, so that the records and the datasheet can name them.
proc model::print_parameters {parameters} {
    puts [format "model_gain_ab = %.5f" [dict get $parameters gain_ab]]
    puts [format "model_gain_ba = %.5f" [dict get $parameters gain_ba]]
    puts [format "model_threshold_hi_mv = %.1f" [expr {1000.0 * [dict get $parameters threshold_hi]}]]
    puts [format "model_threshold_lo_mv = %.1f" [expr {1000.0 * [dict get $parameters threshold_lo]}]]
    puts [format "model_sample_offset_mv = %.2f" [expr {1000.0 * [dict get $parameters sample_offset]}]]
    puts [format "model_strobe_shift_mv = %.2f" [expr {1000.0 * [dict get $parameters strobe_shift]}]]
    puts [format "model_detector_noise_uv = %.1f" [expr {1e6 * [dict get $parameters detector_noise]}]]
    foreach direction {ab ba} {
        foreach d {-1 0 1} {
            if {![dict exists $parameters errors "$direction $d"]} continue
            foreach row [lsort -real -index 0 [dict get $parameters errors "$direction $d"]] {
                puts [format "error %s d %+d at %+.4f V: %+.2f mV" $direction $d [lindex $row 0] [expr {1000.0 * [lindex $row 1]}]]
            }
        }
    }
}

# COHERENT SINE
# 2048 samples of a sine with a prime number of cycles, at a level in dB below the 0.5 V full scale
# of the differential input.
namespace eval model {
    variable samples 2048
    variable cycles 67
}

proc model::sine {parameters dbfs stem} {
    variable samples
    variable cycles
    set amplitude [expr {0.5 * 10.0 ** ($dbfs / 20.0)}]
    set inputs {}
    for {set n 0} {$n < $samples} {incr n} {
        lappend inputs [expr {$amplitude * sin(2.0 * acos(-1) * $cycles * $n / $samples)}]
    }
    set channel [open $stem.record w]
    foreach line [convert $parameters $inputs $stem] {
        puts $channel [lindex $line 1]
    }
    close $channel
    return [dft::measure_file $stem.record $samples $cycles]
}

# LINEARITY FROM A HISTOGRAM
# A slow ramp 6 % past both ends, so that an offset of up to 30 mV still leaves every inner code
# inside it with the same expected count. DNL and INL of codes 1 to 1022 in LSB, INL as the running
# sum of DNL less its end-point line.
proc model::linearity {parameters stem {per_code 16}} {
    set count [expr {1088 * $per_code}]
    set inputs {}
    for {set n 0} {$n < $count} {incr n} {
        lappend inputs [expr {-0.53125 + 1.0625 * ($n + 0.5) / $count}]
    }
    set hits [lrepeat 1024 0]
    foreach line [convert $parameters $inputs $stem] {
        lset hits [lindex $line 1] [expr {[lindex $hits [lindex $line 1]] + 1}]
    }
    set inner [lrange $hits 1 1022]
    set mean [expr {[tcl::mathop::+ {*}$inner] / 1022.0}]
    set dnl [lmap hit $inner {expr {$hit / $mean - 1.0}}]
    set sum 0.0
    set running {}
    foreach value $dnl {
        set sum [expr {$sum + $value}]
        lappend running $sum
    }
    set last [lindex $running end]
    set inl {}
    set k 0
    foreach value $running {
        lappend inl [expr {$value - $last * $k / 1021.0}]
        incr k
    }
    dict create dnl $dnl inl $inl hits $hits
}
