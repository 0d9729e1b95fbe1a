set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set run   [file join $root build model]
set vvp   [file join $root build model_run.vvp]
file mkdir $run

set lsb [expr {1.0 / 1024}]
set boltzmann 1.380649e-23

# Misses that are printed but do not fail the run
set known_misses {}

# HARNESS
set passed 0
set misses {}

proc check {name body} {
    global passed misses
    if {[catch {uplevel #0 $body} message]} {
        lappend misses $name
        puts "MISS $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc miss {message} {
    error $message
}

proc figure {text} {
    puts "     $text"
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc deviation {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# RUNS
proc input_count {inputs} {
    set fd [open $inputs]
    set count 0
    foreach line [split [read $fd] \n] {
        if {[string trim [lindex [split $line #] 0]] ne ""} {
            incr count
        }
    }
    close $fd
    return $count
}

# Rows of {vin code ovr}, one a conversion
proc convert {params inputs} {
    global cases run vvp last_output
    set codes [file join $run [file rootname $params]-[file rootname $inputs].codes]
    file delete $codes
    if {[catch {exec vvp -n $vvp +params=$cases/$params +inputs=$cases/$inputs +codes=$codes 2>@1} output]} {
        miss "vvp failed on $params and $inputs: [string trim $output]"
    }
    set last_output $output

    set fd [open $codes]
    set rows {}
    foreach line [split [string trim [read $fd]] \n] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is integer -strict [lindex $line 1]] || [lindex $line 2] ni {0 1}} {
            close $fd
            miss "garbled line in $codes: $line"
        }
        lappend rows $line
    }
    close $fd
    if {[llength $rows] != [input_count $cases/$inputs]} {
        miss "[llength $rows] codes for [input_count $cases/$inputs] inputs"
    }
    return $rows
}

proc codes {rows} {
    lmap row $rows {lindex $row 1}
}

# The run must stop with a non-zero exit and a message that matches the pattern.
proc refused {params inputs pattern} {
    global cases run vvp
    set status [catch {exec vvp -n $vvp +params=$cases/$params +inputs=$cases/$inputs \
        +codes=$run/refused.codes 2>@1} output options]
    if {$status == 0} {
        miss "ran to the end: [string trim $output]"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] == 0} {
        miss "vvp did not stop with an exit status: $code"
    }
    if {![regexp {FATAL: [^\n]*} $output message] || ![string match $pattern $message]} {
        miss "unexpected message: [string trim $output]"
    }
    figure "exit [lindex $code 2]: $message"
}

# EQUATION
# The stage equation with exact comparators, no noise and tables of {level error} rows.
proc table_error {table level} {
    if {$level <= [lindex $table 0 0]} {
        return [lindex $table 0 1]
    }
    for {set k 1} {$k < [llength $table]} {incr k} {
        lassign [lindex $table [expr {$k - 1}]] level0 error0
        lassign [lindex $table $k] level1 error1
        if {$level <= $level1} {
            return [expr {$error0 + ($error1 - $error0) * ($level - $level0) / ($level1 - $level0)}]
        }
    }
    return [lindex $table end 1]
}

proc equation_code {vin gain_ab gain_ba table_ab table_ba} {
    set vr 0.5
    set residue $vin
    set sum 0
    for {set k 1} {$k <= 10} {incr k} {
        set d [expr {$residue > 0.125 ? 1 : ($residue < -0.125 ? -1 : 0)}]
        incr sum [expr {$d * (1 << (10 - $k))}]
        if {$k == 10} {
            break
        }
        if {$k % 2} {
            set gain $gain_ab
            set table $table_ab
        } else {
            set gain $gain_ba
            set table $table_ba
        }
        set level [expr {$gain * $residue - ($gain - 1.0) * $d * $vr}]
        set residue [expr {$level + [table_error $table $level]}]
    }
    expr {($sum + 1024) >> 1}
}

# IDEAL STAGE
check ideal-sweep {
    set rows [convert model_ideal.txt model_inputs_sweep.txt]
    if {[llength $rows] < 40} {
        miss "only [llength $rows] inputs"
    }
    set worst 0.0
    foreach row $rows {
        lassign $row vin code ovr
        set error [expr {$code - (512 + $vin / $lsb)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        if {abs($error) > 1.0 || $ovr} {
            miss "code $code, ovr $ovr at $vin V"
        }
    }
    figure "[llength $rows] inputs from -0.49 to +0.49 V, worst code error [format %+.2f $worst] LSB"
}

check ideal-over-range {
    set rows [convert model_ideal.txt model_inputs_range.txt]
    if {$rows ne {{-0.55 0 0} {0.55 1023 1}}} {
        miss "rows $rows"
    }
}

check ideal-quiet {
    convert model_ideal.txt model_inputs_range.txt
    if {[string first = $last_output] >= 0} {
        miss "output holds an equals sign: $last_output"
    }
}

# GAIN
check gain-move {
    set high [convert model_gain_2004.txt model_inputs_near_044.txt]
    set low  [convert model_gain_1996.txt model_inputs_near_044.txt]
    set flat {{-1.0 0.0} {1.0 0.0}}
    set model_moves {}
    set equation_moves {}
    foreach row_high $high row_low $low {
        set vin [lindex $row_high 0]
        lappend model_moves [expr {[lindex $row_high 1] - [lindex $row_low 1]}]
        lappend equation_moves [expr {[equation_code $vin 2.004 2.004 $flat $flat]
                                      - [equation_code $vin 1.996 1.996 $flat $flat]}]
    }
    set model_move [mean $model_moves]
    set equation_move [mean $equation_moves]
    figure "gain 2.004 against 1.996, 41 inputs within 2 mV of +0.44 V:\
        code moves by [format %+.3f $model_move] LSB, equation [format %+.3f $equation_move] LSB"
    if {$equation_move >= -0.3} {
        miss "the equation's move is not clearly negative"
    }
    if {abs($model_move - $equation_move) > 0.2} {
        miss "move differs from the equation's"
    }
}

# TRANSFER ERROR
proc offset_check {params expected} {
    global lsb
    set ideal [codes [convert model_ideal.txt model_inputs_sweep.txt]]
    set moved [codes [convert $params model_inputs_sweep.txt]]
    set shifts [lmap a $moved b $ideal {expr {$a - $b}}]
    set predicted [expr {$expected / $lsb}]
    set shift [mean $shifts]
    figure "offset [format %+.3f $shift] LSB, predicted [format %+.3f $predicted] LSB,\
        shifts from [tcl::mathfunc::min {*}$shifts] to [tcl::mathfunc::max {*}$shifts]"
    if {abs($shift - $predicted) > 0.3} {
        miss "offset differs from the prediction"
    }
    foreach value $shifts {
        if {abs($value - $predicted) > 1.5} {
            miss "one input moves by $value LSB"
        }
    }
}

check error-constant {
    offset_check model_error_5mv.txt [expr {0.005 * (1 - 2.0 ** -9)}]
}

# Bank A is the MDAC in the odd transfers, whose errors reach the input with weights 2^-k.
check error-bank-a {
    offset_check model_error_ab_6mv.txt [expr {0.006 * (2.0 ** -1 + 2.0 ** -3 + 2.0 ** -5 + 2.0 ** -7 + 2.0 ** -9)}]
}

check error-bank-b {
    offset_check model_error_ba_6mv.txt [expr {0.006 * (2.0 ** -2 + 2.0 ** -4 + 2.0 ** -6 + 2.0 ** -8)}]
}

check error-held-beyond-table {
    set held [convert model_error_held.txt model_inputs_sweep.txt]
    set constant [convert model_error_5mv.txt model_inputs_sweep.txt]
    if {$held ne $constant} {
        miss "codes differ from those of a constant 5 mV"
    }
}

check error-interpolated {
    set rows [convert model_error_slope.txt model_inputs_sweep.txt]
    set differ 0
    foreach row $rows {
        lassign $row vin code
        set expected [equation_code $vin 2.0 2.0 {{-0.5 0.0} {0.5 0.010}} {{-0.5 0.010} {0.5 0.0}}]
        if {$code != $expected} {
            incr differ
            puts "     $vin V: code $code, equation $expected"
        }
    }
    if {$differ} {
        miss "$differ codes differ from the equation"
    }
}

# Tables by MDAC bank and d, keyed "ab 0", "ab 1", "ba -1" and so on; a missing d = +-1 table
# takes the d = 0 one. The sampled residue carries a fixed offset.
proc equation_code_by_d {vin offset gain_ab gain_ba tables} {
    set vr 0.5
    set residue [expr {$vin + $offset}]
    set sum 0
    for {set k 1} {$k <= 10} {incr k} {
        set d [expr {$residue > 0.125 ? 1 : ($residue < -0.125 ? -1 : 0)}]
        incr sum [expr {$d * (1 << (10 - $k))}]
        if {$k == 10} {
            break
        }
        set direction [expr {$k % 2 ? "ab" : "ba"}]
        set gain [expr {$k % 2 ? $gain_ab : $gain_ba}]
        set key [expr {[dict exists $tables "$direction $d"] ? "$direction $d" : "$direction 0"}]
        set level [expr {$gain * $residue - ($gain - 1.0) * $d * $vr}]
        set residue [expr {$level + [table_error [dict get $tables $key] $level]}]
    }
    expr {($sum + 1024) >> 1}
}

check error-by-d {
    set tables {
        "ab 0" {{-0.5 0.0} {0.5 0.010}} "ab -1" {{-0.5 -0.008} {0.5 -0.004}}
        "ba 0" {{-0.5 0.010} {0.5 0.0}} "ba 1" {{-0.5 0.008} {0.5 0.002}}
    }
    set rows [convert model_error_by_d.txt model_inputs_sweep.txt]
    set differ 0
    set moved 0
    foreach row $rows {
        lassign $row vin code
        set expected [equation_code_by_d $vin 0.003 2.0 2.0 $tables]
        if {$code != $expected} {
            incr differ
            puts "     $vin V: code $code, equation $expected"
        }
        if {$expected != [equation_code $vin 2.0 2.0 {{-0.5 0.0} {0.5 0.010}} {{-0.5 0.010} {0.5 0.0}}]} {
            incr moved
        }
    }
    figure "$moved of [llength $rows] codes move with the d = +-1 tables and the sampling offset"
    if {$differ} {
        miss "$differ codes differ from the equation"
    }
    if {$moved < [llength $rows] / 2} {
        miss "the d = +-1 tables and the offset move only $moved codes"
    }
}

# SUB-ADC REDUNDANCY
proc threshold_check {params} {
    set ideal [convert model_ideal.txt model_inputs_sweep.txt]
    set moved [convert $params model_inputs_sweep.txt]
    set worst 0
    foreach a $moved b $ideal {
        set difference [expr {[lindex $a 1] - [lindex $b 1]}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
        if {abs($difference) > 1 || [lindex $a 2]} {
            miss "code [lindex $a 1] against [lindex $b 1] at [lindex $a 0] V"
        }
    }
    figure "largest code change $worst LSB"
}

check thresholds-up-40mv {
    threshold_check model_thresholds_up.txt
}

check thresholds-down-40mv {
    threshold_check model_thresholds_down.txt
}

# NOISE
check noise-repeats {
    set first [convert model_noise_detector.txt model_inputs_sweep.txt]
    set second [convert model_noise_detector.txt model_inputs_sweep.txt]
    if {$first ne $second} {
        miss "one seed gave two results"
    }
    if {$first eq [convert model_ideal.txt model_inputs_sweep.txt]} {
        miss "codes equal the noiseless ones"
    }
}

check noise-seed {
    set first [codes [convert model_noise_detector.txt model_inputs_sweep.txt]]
    set second [codes [convert model_noise_detector_seed2.txt model_inputs_sweep.txt]]
    set differ [llength [lmap a $first b $second {if {$a == $b} continue; set a}]]
    figure "$differ of [llength $first] codes differ between seeds 1 and 2"
    if {!$differ} {
        miss "seeds 1 and 2 gave the same codes"
    }
}

# Transfer k's noise reaches the input with weight 2^-k, so the nine transfers add a third of
# their variance to the sampled one. A spread of 200 codes is judged within 15 %.
proc noise_check {params sampling transfer} {
    global lsb
    set spread [deviation [codes [convert $params model_inputs_zero.txt]]]
    set input [expr {sqrt($sampling ** 2 + $transfer ** 2 * (1 - 4.0 ** -9) / 3) / $lsb}]
    set predicted [expr {sqrt($input ** 2 + 1.0 / 12)}]
    figure "200 codes at 0 V spread by [format %.3f $spread] LSB rms, predicted [format %.3f $predicted] LSB"
    if {abs($spread / $predicted - 1) > 0.15} {
        miss "spread differs from the prediction"
    }
}

check noise-ktc {
    set ktc [expr {sqrt(2 * $boltzmann * (27 + 273.15) / 1e-15)}]
    noise_check model_noise_ktc.txt $ktc $ktc
}

check noise-detector {
    noise_check model_noise_detector.txt 0.0 0.003
}

# CORNER PARAMETERS
proc corner_check {params error} {
    global lsb
    set offset [expr {$error * (1 - 2.0 ** -9) / $lsb}]
    set errors {}
    foreach row [convert $params model_inputs_sweep.txt] {
        lassign $row vin code ovr
        if {abs($vin) > 0.44} {
            continue
        }
        if {$ovr} {
            miss "ovr at $vin V"
        }
        lappend errors [expr {$code - (512 + $vin / $lsb) - $offset}]
    }
    set low [tcl::mathfunc::min {*}$errors]
    set high [tcl::mathfunc::max {*}$errors]
    figure "[llength $errors] inputs within 0.44 V: code error less the predicted [format %+.2f $offset] LSB\
        offset from [format %+.2f $low] to [format %+.2f $high] LSB"
    if {$low < -2.0 || $high > 2.0} {
        miss "codes stray from the offset"
    }
}

check corner-tt {
    corner_check model_tt.txt -0.0014
}

check corner-ss-cold {
    corner_check model_ss_cold.txt 0.0134
}

# REFUSED RUNS
check refuse-missing-parameters {
    refused model_no_such_file.txt model_inputs_range.txt "*cannot open parameter file*"
}

check refuse-missing-inputs {
    refused model_ideal.txt model_no_such_file.txt "*cannot open input file*"
}

check refuse-garbled-parameter {
    refused model_garbled.txt model_inputs_range.txt "*line 4: expected threshold_hi VALUE"
}

check refuse-unknown-name {
    refused model_unknown.txt model_inputs_range.txt "*unknown parameter ramp_rate"
}

check refuse-missing-gain {
    refused model_no_gain.txt model_inputs_range.txt "*gives no gain_ba"
}

check refuse-short-table {
    refused model_short_table.txt model_inputs_range.txt "*two rows or more*"
}

check refuse-garbled-input {
    refused model_ideal.txt model_inputs_garbled.txt "*line 3: expected one input in V"
}

# RESULT
set unexpected [lmap name $misses {if {$name in $known_misses} continue; set name}]
puts "known misses: [expr {[llength $known_misses] ? [join $known_misses {, }] : {none}}]"
puts "$passed passed, [llength $misses] failed"
exit [expr {[llength $unexpected] > 0}]
