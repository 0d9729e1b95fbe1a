package require tcltest
namespace import ::tcltest::cleanupTests ::tcltest::makeFile

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts dft.tcl]
set cases [file join $root tests cases]
tcltest::configure -tmpdir [file join $root build dft cases]

# KNOWN MISSES
# Test name and reason. A listed test still runs and is reported, but does not fail the target.
set known_misses [dict create]

# Names of failed tests are kept so that the summary can set them against the list.
set failures {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failures $name
    }
}

# SINES
# Amplitudes and powers are in LSB. Codes are round(511.5 + x), so a sine of amplitude 511.5
# spans 0 to 1023 and its quantisation noise is 1 / 12 LSB^2.

set pi [expr {acos(-1.0)}]
set quantisation [expr {1.0 / 12}]

# Sine in bin cycles plus tones {bin amplitude phase} and seeded Gaussian noise of rms sigma,
# added before rounding. A code outside 0 to 1023 fails, because clipping adds spurs.
proc sine_codes {samples cycles amplitude {tones {}} {sigma 0.0} {seed 1}} {
    global pi
    expr {srand($seed)}
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        set x [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $samples)}]
        foreach tone $tones {
            lassign $tone bin size phase
            set x [expr {$x + $size * sin(2.0 * $pi * $bin * $n / $samples + $phase)}]
        }
        if {$sigma > 0.0} {
            # Box-Muller
            set u [expr {1.0 - rand()}]
            set x [expr {$x + $sigma * sqrt(-2.0 * log($u)) * cos(2.0 * $pi * rand())}]
        }
        set code [expr {round(511.5 + $x)}]
        if {$code < 0 || $code > 1023} {
            error "test sine clips at sample $n (code $code)"
        }
        lappend codes $code
    }
    return $codes
}

proc tone_amplitude {amplitude dbc} {
    expr {$amplitude * 10.0 ** ($dbc / 20.0)}
}

# SNDR of a sine of amplitude A against the given tone and noise powers and quantisation.
proc predicted_sndr {amplitude others} {
    expr {10.0 * log10(($amplitude ** 2 / 2.0) / ($::quantisation + [tcl::mathop::+ 0.0 {*}$others]))}
}

proc record_file {name codes} {
    makeFile [join $codes "\n"] $name
}

# FIGURES

# Prints the figures of a measurement so that the log holds them whether the test passes or not.
proc report {name result} {
    puts [format "  %-22s sndr_db %7.3f  sfdr_db %7.3f  enob %6.3f  signal bin %4d  spur bin %4d" $name \
        [dict get $result sndr_db] [dict get $result sfdr_db] [dict get $result enob] \
        [dict get $result signal_bin] [dict get $result spur_bin]]
}

proc near {name value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    format "%s %.3f is not within %.3f of %.3f" $name $value $tolerance $expected
}

# TRANSFORM

proc direct_dft {real} {
    global pi
    set count [llength $real]
    set re {}
    set im {}
    for {set k 0} {$k < $count} {incr k} {
        set sum_re 0.0
        set sum_im 0.0
        for {set n 0} {$n < $count} {incr n} {
            set angle [expr {-2.0 * $pi * $k * $n / $count}]
            set sum_re [expr {$sum_re + [lindex $real $n] * cos($angle)}]
            set sum_im [expr {$sum_im + [lindex $real $n] * sin($angle)}]
        }
        lappend re $sum_re
        lappend im $sum_im
    }
    list $re $im
}

test fft-direct {the FFT matches a direct DFT of seeded random data} -body {
    expr {srand(7)}
    set data [lmap n [lrepeat 64 0] {expr {rand() - 0.5}}]
    lassign [dft::fft $data [lrepeat 64 0.0]] fast_re fast_im
    lassign [direct_dft $data] slow_re slow_im
    set worst 0.0
    foreach a $fast_re b $slow_re c $fast_im d $slow_im {
        set worst [expr {max($worst, abs($a - $b), abs($c - $d))}]
    }
    puts [format "  fft-direct             largest difference %.2e" $worst]
    expr {$worst < 1e-9}
} -result 1

test fft-length {the FFT refuses a length that is not a power of two} -body {
    dft::fft [lrepeat 48 0.0] [lrepeat 48 0.0]
} -returnCodes error -match glob -result {FFT length 48 is not a power of two}

test powers-tone {a sine of amplitude A gives A^2 / 2 in its bin and a Nyquist tone gives A^2} -body {
    set codes {}
    for {set n 0} {$n < 32} {incr n} {
        lappend codes [expr {500.0 + 100.0 * cos(2.0 * $pi * 3 * $n / 32) + 10.0 * ($n % 2 ? -1 : 1)}]
    }
    set powers [dft::powers $codes]
    list [format %.3f [lindex $powers 3]] [format %.3f [lindex $powers 16]] [format %.3f [lindex $powers 0]]
} -result {5000.000 100.000 0.000}

# IDEAL QUANTISATION

foreach cycles {67 1021} {
    test ideal-$cycles "an ideal 10-bit full-scale sine in bin $cycles gives 61.9 dB" -body {
        set result [dft::measure [sine_codes 2048 $cycles 511.5] 2048 $cycles]
        report ideal-$cycles $result
        list [near sndr_db [dict get $result sndr_db] 61.9 0.3] [dict get $result signal_bin]
    } -result [list ok $cycles]
}

test ideal-enob {ENOB is (SNDR - 1.76) / 6.02, close to 10 bits for the ideal sine} -body {
    set result [dft::measure [sine_codes 2048 67 511.5] 2048 67]
    set sndr [dict get $result sndr_db]
    list [near enob [dict get $result enob] [expr {($sndr - 1.76) / 6.02}] 1e-9] \
        [near enob [dict get $result enob] 10.0 0.05]
} -result {ok ok}

# HARMONICS
# A third harmonic 50 dB under a 500 LSB sine holds 1.25 LSB^2 against 0.083 LSB^2 of quantisation,
# so the SNDR is 49.72 dB. Doubling either power moves it by about 3 dB.

test harmonic-third {a third harmonic at -50 dBc sets the SFDR and the SNDR} -body {
    set third [tone_amplitude 500 -50]
    set result [dft::measure [sine_codes 2048 67 500 [list [list 201 $third 0.0]]] 2048 67]
    report harmonic-third $result
    set sndr [predicted_sndr 500 [list [expr {$third ** 2 / 2}]]]
    puts [format "  %-22s predicted sndr_db %.3f" harmonic-third $sndr]
    list [near sfdr_db [dict get $result sfdr_db] 50.0 0.5] [near sndr_db [dict get $result sndr_db] $sndr 0.3] \
        [dict get $result spur_bin]
} -result {ok ok 201}

test harmonic-folded {a third harmonic above Nyquist folds to 2048 - 3 x 401, whatever its sign} -body {
    set third [tone_amplitude 500 -50]
    set figures {}
    foreach phase [list 0.0 $pi] {
        set result [dft::measure [sine_codes 2048 401 500 [list [list 1203 $third $phase]]] 2048 401]
        report harmonic-folded $result
        lappend figures [near sfdr_db [dict get $result sfdr_db] 50.0 0.5] [dict get $result spur_bin]
    }
    set figures
} -result {ok 845 ok 845}

test harmonic-nyquist {a tone in the Nyquist bin is counted once, not doubled} -body {
    # sin(pi n + pi / 2) is (-1)^n, whose power a^2 is set here to 50 dB under the sine.
    set size [expr {sqrt(500.0 ** 2 / 2 * 1e-5)}]
    set result [dft::measure [sine_codes 2048 67 500 [list [list 1024 $size [expr {$pi / 2}]]]] 2048 67]
    report harmonic-nyquist $result
    list [near sfdr_db [dict get $result sfdr_db] 50.0 0.5] [dict get $result spur_bin]
} -result {ok 1024}

# NOISE
# Gaussian noise is added before rounding, so it also dithers the quantiser and the quantisation
# noise stays at 1 / 12 LSB^2.

foreach {sigma seed} {3.0 11 1.0 12} {
    test noise-$sigma "seeded noise of $sigma LSB rms sets the SNDR" -body {
        set result [dft::measure [sine_codes 2048 67 480 {} $sigma $seed] 2048 67]
        report noise-$sigma $result
        set sndr [predicted_sndr 480 [list [expr {$sigma ** 2}]]]
        puts [format "  %-22s predicted sndr_db %.3f" noise-$sigma $sndr]
        near sndr_db [dict get $result sndr_db] $sndr 0.5
    } -result ok
}

# WORST SPUR AND SIGNAL BIN
# Each pick of a largest bin is tried with the larger value first and then second.

test spurs-larger-first {of two spurs the SFDR follows the larger, here the lower bin} -body {
    set tones [list [list 201 [tone_amplitude 500 -50] 0.0] [list 335 [tone_amplitude 500 -60] 0.0]]
    set result [dft::measure [sine_codes 2048 67 500 $tones] 2048 67]
    report spurs-larger-first $result
    list [near sfdr_db [dict get $result sfdr_db] 50.0 0.5] [dict get $result spur_bin]
} -result {ok 201}

test spurs-larger-second {of two spurs the SFDR follows the larger, here the higher bin} -body {
    set tones [list [list 201 [tone_amplitude 500 -60] 0.0] [list 335 [tone_amplitude 500 -50] 0.0]]
    set result [dft::measure [sine_codes 2048 67 500 $tones] 2048 67]
    report spurs-larger-second $result
    list [near sfdr_db [dict get $result sfdr_db] 50.0 0.5] [dict get $result spur_bin]
} -result {ok 335}

test signal-spur-below {a smaller tone below the stated bin is the spur} -body {
    set result [dft::measure [sine_codes 2048 67 400 [list [list 61 [tone_amplitude 400 -20] 0.0]]] 2048 67]
    report signal-spur-below $result
    list [near sfdr_db [dict get $result sfdr_db] 20.0 0.5] [dict get $result spur_bin]
} -result {ok 61}

test signal-spur-above {a smaller tone above the stated bin is the spur} -body {
    set result [dft::measure [sine_codes 2048 67 400 [list [list 73 [tone_amplitude 400 -20] 0.0]]] 2048 67]
    report signal-spur-above $result
    list [near sfdr_db [dict get $result sfdr_db] 20.0 0.5] [dict get $result spur_bin]
} -result {ok 73}

test signal-larger-below {a larger tone below the stated bin fails} -body {
    dft::measure [sine_codes 2048 61 400 [list [list 67 [tone_amplitude 400 -20] 0.0]]] 2048 67
} -returnCodes error -result {largest bin is 61, not the stated 67 cycles}

test signal-larger-above {a larger tone above the stated bin fails} -body {
    dft::measure [sine_codes 2048 73 400 [list [list 67 [tone_amplitude 400 -20] 0.0]]] 2048 67
} -returnCodes error -result {largest bin is 73, not the stated 67 cycles}

test signal-elsewhere {a sine in another bin than the stated count fails} -body {
    dft::measure_file [record_file wrong_bin.dat [sine_codes 2048 71 511.5]] 2048 67
} -returnCodes error -result {largest bin is 71, not the stated 67 cycles}

# RECORDS

test record-good {a record of codes reads and measures} -body {
    set result [dft::measure_file $cases/dft_good.dat 64 5]
    report record-good $result
    list [llength [dft::read_record $cases/dft_good.dat 64]] [dict get $result signal_bin]
} -result {64 5}

test record-columns {a vin code ovr record gives the same figures as its code column} -body {
    expr {[dft::measure_file $cases/dft_columns.dat 64 5] eq [dft::measure_file $cases/dft_good.dat 64 5]}
} -result 1

test record-generated {a full 2048-code record file measures as its codes} -body {
    set codes [sine_codes 2048 67 511.5]
    expr {[dft::measure_file [record_file full.dat $codes] 2048 67] eq [dft::measure $codes 2048 67]}
} -result 1

test record-missing {a missing record fails} -body {
    dft::measure_file $cases/dft_no_such_record.dat 64 5
} -returnCodes error -match glob -result {no record at */dft_no_such_record.dat}

test record-garbled {a code that is not an integer fails} -body {
    dft::measure_file $cases/dft_garbled.dat 64 5
} -returnCodes error -match glob -result {record */dft_garbled.dat line 17: '5l2' is not an integer code}

test record-fraction {a code with a fraction fails} -body {
    dft::measure_file [record_file fraction.dat [lreplace [sine_codes 64 5 511.5] 3 3 512.0]] 64 5
} -returnCodes error -match glob -result {record * line 4: '512.0' is not an integer code}

test record-code-high {a code above 1023 fails} -body {
    dft::measure_file $cases/dft_code_high.dat 64 5
} -returnCodes error -match glob -result {record * line 17: code 1024 is outside 0 to 1023}

test record-code-low {a code below 0 fails} -body {
    dft::measure_file $cases/dft_code_low.dat 64 5
} -returnCodes error -match glob -result {record * line 49: code -1 is outside 0 to 1023}

test record-fields {a line of two fields fails} -body {
    dft::measure_file $cases/dft_fields.dat 64 5
} -returnCodes error -match glob -result {record * line 31 has 2 fields, expected 1 (code) or 3 (vin code ovr)}

test record-truncated {a record cut short fails} -body {
    dft::measure_file $cases/dft_truncated.dat 64 5
} -returnCodes error -match glob -result {record * has 40 codes, expected 64}

test record-one-short {a 2048 record missing its last code fails} -body {
    dft::measure_file [record_file one_short.dat [lrange [sine_codes 2048 67 511.5] 0 end-1]] 2048 67
} -returnCodes error -match glob -result {record * has 2047 codes, expected 2048}

test record-long {a record longer than stated fails} -body {
    dft::measure_file $cases/dft_good.dat 32 5
} -returnCodes error -match glob -result {record * has 64 codes, expected 32}

test record-empty {an empty record fails} -body {
    dft::measure_file [makeFile "" empty.dat] 64 5
} -returnCodes error -match glob -result {record * has 0 codes, expected 64}

test record-constant {a record of one code fails} -body {
    dft::measure [lrepeat 64 512] 64 5
} -returnCodes error -result {record holds one code throughout, so there is no signal}

test codes-length {a list of codes of the wrong length fails} -body {
    dft::measure [lrange [sine_codes 64 5 511.5] 0 62] 64 5
} -returnCodes error -result {record has 63 codes, expected 64}

# LENGTH AND CYCLES

test samples-power {a length that is not a power of two fails, even when the record matches it} -body {
    dft::measure_file [record_file samples_2000.dat [sine_codes 2000 7 511.5]] 2000 7
} -returnCodes error -result {samples 2000 is not a power of two of at least 4}

test samples-text {a length that is not an integer fails} -body {
    dft::measure_file $cases/dft_good.dat 64.0 5
} -returnCodes error -result {samples '64.0' is not an integer}

test cycles-fraction {a cycle count that is not an integer fails} -body {
    dft::measure_file $cases/dft_good.dat 64 7.5
} -returnCodes error -result {cycles '7.5' is not an integer}

test cycles-range {cycle counts outside 1 to N / 2 - 1 fail, and both ends pass} -body {
    set answers {}
    foreach cycles {0 -3 1024 2047 1 1023} {
        if {[catch {dft::check_cycles $cycles 2048} message]} {
            lappend answers $message
        } else {
            lappend answers "$cycles passes"
        }
    }
    join $answers "\n"
} -result [join {
    {cycles 0 is outside 1 to 1023 for 2048 samples}
    {cycles -3 is outside 1 to 1023 for 2048 samples}
    {cycles 1024 is outside 1 to 1023 for 2048 samples}
    {cycles 2047 is outside 1 to 1023 for 2048 samples}
    {1 passes}
    {1023 passes}
} "\n"]

test cycles-factor {a cycle count that shares a factor with the length fails} -body {
    list [catch {dft::measure [sine_codes 2048 64 511.5] 2048 64} message] $message \
        [catch {dft::measure_file $cases/dft_good.dat 64 6} message] $message
} -result {1 {cycles 64 and samples 2048 share the factor 64, so the record is not coherent} 1 {cycles 6 and samples 64 share the factor 2, so the record is not coherent}}

# COMMAND LINE

proc run_script {args} {
    set command [list [info nameofexecutable] [file join $::root scripts dft.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    set code [lindex [dict get $options -errorcode] 0]
    if {$code ne "CHILDSTATUS"} {
        error "dft.tcl did not run: $output"
    }
    list [lindex [dict get $options -errorcode] 2] $output
}

test command-good {the command line prints the three figures} -body {
    lassign [run_script $cases/dft_good.dat 64 5] status output
    puts [join [lmap line [split $output "\n"] {string cat "  command-good           " $line}] "\n"]
    set result [dft::measure_file $cases/dft_good.dat 64 5]
    set expected [list "signal in bin 5, largest spur in bin [dict get $result spur_bin]"]
    foreach name {sndr_db sfdr_db enob} {
        lappend expected [format "%s = %.3f" $name [dict get $result $name]]
    }
    list $status [expr {$output eq [join $expected "\n"]}]
} -result {0 1}

test command-missing {the command line exits non-zero on a missing record} -body {
    run_script $cases/dft_no_such_record.dat 64 5
} -match glob -result {1 {dft: no record at *}}

test command-garbled {the command line exits non-zero on a garbled record} -body {
    run_script $cases/dft_garbled.dat 64 5
} -match glob -result {1 {dft: record * is not an integer code}}

test command-cycles {the command line exits non-zero on a cycle count that is not coherent} -body {
    run_script $cases/dft_good.dat 64 6
} -match glob -result {1 {dft: cycles 6 and samples 64 share the factor 2*}}

test command-usage {the command line exits non-zero without three arguments} -body {
    run_script $cases/dft_good.dat 64
} -result {2 {usage: tclsh dft.tcl FILE SAMPLES CYCLES}}

# SUMMARY

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests

set unlisted {}
foreach name $failures {
    if {![dict exists $known_misses $name]} {
        lappend unlisted $name
    }
}
puts "known misses: [dict size $known_misses]"
dict for {name reason} $known_misses {
    set state [expr {$name in $failures ? "failed" : "passed, can come off the list"}]
    puts "  $name ($state): $reason"
}
puts "failures not on the list: [expr {[llength $unlisted] ? [join $unlisted {, }] : {none}}]"
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
