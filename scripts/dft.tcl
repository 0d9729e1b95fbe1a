namespace eval dft {
    variable top_code 1023
}

# ARGUMENTS

proc dft::whole_number {name value} {
    if {![regexp {^[+-]?[0-9]{1,9}$} $value]} {
        error "$name '$value' is not an integer"
    }
    scan $value %d number
    return $number
}

proc dft::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# The FFT below is radix 2, so the record length must be a power of two.
proc dft::check_samples {samples} {
    set count [whole_number samples $samples]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "samples $count is not a power of two of at least 4"
    }
    return $count
}

# A coherent record holds a whole number of cycles that shares no factor with its length, so
# every sample falls on its own phase of the sine and no window is needed.
proc dft::check_cycles {cycles samples} {
    set count [whole_number cycles $cycles]
    set highest [expr {$samples / 2 - 1}]
    if {$count < 1 || $count > $highest} {
        error "cycles $count is outside 1 to $highest for $samples samples"
    }
    set common [gcd $count $samples]
    if {$common != 1} {
        error "cycles $count and samples $samples share the factor $common, so the record is not coherent"
    }
    return $count
}

# RECORDS

# A line holds a code alone, or vin, code and ovr as written by a conversion bench. The code is
# taken from the first field of a one-field line and from the second field of a three-field line.
proc dft::read_record {path samples} {
    variable top_code
    if {![file readable $path]} {
        error "no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    if {[string trim $text] ne ""} {
        set lines [split [string trimright $text] "\n"]
    }
    set codes {}
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        switch [llength $fields] {
            1 {
                set code [lindex $fields 0]
            }
            3 {
                lassign $fields vin code ovr
                if {![string is double -strict $vin]} {
                    error "record $path line $row: vin '$vin' is not a number"
                }
                if {$ovr ni {0 1}} {
                    error "record $path line $row: ovr '$ovr' is not 0 or 1"
                }
            }
            default {
                error "record $path line $row has [llength $fields] fields, expected 1 (code) or 3 (vin code ovr)"
            }
        }
        # The code is read with scan because expr would take 0012 as octal.
        if {![regexp {^[+-]?[0-9]{1,9}$} $code]} {
            error "record $path line $row: '$code' is not an integer code"
        }
        scan $code %d value
        if {$value < 0 || $value > $top_code} {
            error "record $path line $row: code $value is outside 0 to $top_code"
        }
        lappend codes $value
    }

    if {[llength $codes] != $samples} {
        error "record $path has [llength $codes] codes, expected $samples"
    }
    return $codes
}

# TRANSFORM

# In-place radix-2 FFT, forward sign. Returns the real and imaginary parts.
proc dft::fft {real imaginary} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "FFT length $count is not a power of two"
    }
    if {[llength $imaginary] != $count} {
        error "FFT parts differ in length ($count and [llength $imaginary])"
    }
    set re $real
    set im $imaginary

    # Bit-reversed order
    set j 0
    for {set i 1} {$i < $count} {incr i} {
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
    }

    # Butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set top $k} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set xr [lindex $re $bottom]
                set xi [lindex $im $bottom]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $top]
                set ui [lindex $im $top]
                lset re $top [expr {$ur + $tr}]
                lset im $top [expr {$ui + $ti}]
                lset re $bottom [expr {$ur - $tr}]
                lset im $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# One-sided power of each bin from 0 to samples / 2, in LSB^2, so that a sine of amplitude A in
# bin k has A^2 / 2. The Nyquist bin has no mirror and is not doubled.
proc dft::powers {codes} {
    set samples [llength $codes]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$codes] / $samples}]
    set real [lmap code $codes {expr {$code - $mean}}]
    lassign [fft $real [lrepeat $samples 0.0]] re im

    set half [expr {$samples / 2}]
    set scale [expr {1.0 / (double($samples) * $samples)}]
    set result {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set power [expr {$scale * ([lindex $re $bin] ** 2 + [lindex $im $bin] ** 2)}]
        if {$bin > 0 && $bin < $half} {
            set power [expr {2.0 * $power}]
        }
        lappend result $power
    }
    return $result
}

# MEASUREMENT

# SNDR, SFDR and ENOB of a coherent record of codes, with the signal and largest spur bins.
# DC is removed and bin 0 is left out of both the noise and the spurs.
proc dft::measure {codes samples cycles} {
    set samples [check_samples $samples]
    set cycles [check_cycles $cycles $samples]
    if {[llength $codes] != $samples} {
        error "record has [llength $codes] codes, expected $samples"
    }
    set powers [powers $codes]

    set total [tcl::mathop::+ 0.0 {*}[lrange $powers 1 end]]
    if {$total == 0.0} {
        error "record holds one code throughout, so there is no signal"
    }

    # Signal bin
    set signal_bin 1
    for {set bin 2} {$bin < [llength $powers]} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $signal_bin]} {
            set signal_bin $bin
        }
    }
    if {$signal_bin != $cycles} {
        error "largest bin is $signal_bin, not the stated $cycles cycles"
    }

    # Largest spur
    set spur_bin ""
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin == $signal_bin} {
            continue
        }
        if {$spur_bin eq "" || [lindex $powers $bin] > [lindex $powers $spur_bin]} {
            set spur_bin $bin
        }
    }

    set signal [lindex $powers $signal_bin]
    set noise [expr {$total - $signal}]
    set spur [lindex $powers $spur_bin]
    if {$noise <= 0.0 || $spur <= 0.0} {
        error "no power outside the signal bin, so SNDR and SFDR are unbounded"
    }
    set sndr [expr {10.0 * log10($signal / $noise)}]
    set sfdr [expr {10.0 * log10($signal / $spur)}]
    return [dict create sndr_db $sndr sfdr_db $sfdr enob [expr {($sndr - 1.76) / 6.02}] \
        signal_bin $signal_bin spur_bin $spur_bin]
}

proc dft::measure_file {path samples cycles} {
    set samples [check_samples $samples]
    set cycles [check_cycles $cycles $samples]
    measure [read_record $path $samples] $samples $cycles
}

# COMMAND LINE

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh dft.tcl FILE SAMPLES CYCLES"
        exit 2
    }
    if {[catch {dft::measure_file {*}$argv} result]} {
        puts stderr "dft: $result"
        exit 1
    }
    puts "signal in bin [dict get $result signal_bin], largest spur in bin [dict get $result spur_bin]"
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
    puts [format "enob = %.3f" [dict get $result enob]]
}
