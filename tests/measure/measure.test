package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set cases [file join [file dirname [info script]] .. cases]

# ARGUMENTS

test arguments-given {a run folder and a supply on the command line come first} -body {
    measure::arguments {run 1.08}
} -result {run 1.08}

test arguments-missing {without arguments or signoff's variables there is no run} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
} -body {
    measure::arguments {}
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result {*is not set*}

# TABLES

test read-good {a well-formed table reads into columns} -body {
    dict get [measure::read_table $cases/table_good.dat] v(x)
} -result {0.0 1.2 0.6}

test read-missing {a missing table fails} -body {
    measure::read_table $cases/no_such_table.dat
} -returnCodes error -match glob -result {no table at *}

test read-garbled {a non-numeric field fails} -body {
    measure::read_table $cases/table_garbled.dat
} -returnCodes error -match glob -result {*is not a number}

test read-short-row {a row with a missing field fails} -body {
    measure::read_table $cases/table_short.dat
} -returnCodes error -match glob -result {*fields, expected*}

# EDGES

test crossings-rise {a rising edge is found and interpolated} -body {
    measure::crossings {0 1 2 3} {0 0 1 1} 0.5 rise
} -result {1.5}

test crossings-fall {a falling edge is not taken for a rising one} -body {
    list [measure::crossings {0 1 2 3} {1 1 0 0} 0.5 rise] [measure::crossings {0 1 2 3} {1 1 0 0} 0.5 fall]
} -result {{} 1.5}

test first-between {the first edge inside a window is taken} -body {
    measure::first_between {1.0 2.5 3.5 4.5} 2.0 4.0
} -result 2.5

test first-between-none {a window without an edge fails} -body {
    measure::first_between {1.0 4.5} 2.0 4.0
} -returnCodes error -match glob -result {no edge between*}

test value-outside {a time outside the record fails} -body {
    measure::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside the record*}

test bit-undefined {a level between the rails fails} -body {
    set table [dict create time {0 1} v(x) {0.6 0.6}]
    measure::bit_at $table v(x) 0.5 1.2
} -returnCodes error -match glob -result {*neither 0 nor 1}

# CODES

proc code_table {code} {
    set table [dict create time {0 1e-6}]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set level [expr {(($code >> $bit) & 1) * 1.2}]
        dict set table v(code$bit) [list $level $level]
    }
    return $table
}

test code-weights {bit 9 is the most significant} -body {
    list [measure::code_at [code_table 512] 0.5e-6 1.2] [measure::code_at [code_table 1] 0.5e-6 1.2] \
        [measure::code_at [code_table 700] 0.5e-6 1.2]
} -result {512 1 700}

# Two conversions: sample falls at 100 ns and 1100 ns, ready rises at 700 ns and 1700 ns.
proc conversion_record {with_ready} {
    set names {time v(sample) v(ready) v(ovr)}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend names v(code$bit)
    }
    lappend names vin
    set lines [list [join $names]]
    foreach time {0 1e-9 50e-9 99e-9 101e-9 699e-9 701e-9 900e-9 1099e-9 1101e-9 1699e-9 1701e-9 1800e-9} {
        # A start-up glitch falls through vdd/2 at 0.5 ns, before the first real sample edge.
        set sample [expr {($time < 100e-9 || ($time >= 900e-9 && $time < 1100e-9)) ? 1.2 : 0.0}]
        if {$time == 0} {
            set sample 1.0
        } elseif {$time == 1e-9} {
            set sample 0.0
        } elseif {$time == 50e-9} {
            set sample 1.2
        }
        set ready [expr {$with_ready && (($time >= 700e-9 && $time < 760e-9) || $time >= 1700e-9) ? 1.2 : 0.0}]
        set code [expr {$time < 700e-9 ? 0 : ($time < 1700e-9 ? 307 : 645)}]
        set vin [expr {$time < 900e-9 ? -0.2 : 0.13}]
        set row [list $time $sample $ready 0.0]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend row [expr {(($code >> $bit) & 1) * 1.2}]
        }
        lappend row $vin
        lappend lines [join $row]
    }
    return [join $lines "\n"]
}

test conversions-pairs {each sample edge pairs with the next ready, the input at the sample edge} -body {
    measure::conversions [measure::read_table [makeFile [conversion_record 1] conversions_two.dat]] 1.2
} -result {{-0.2 307 0} {0.13 645 0}}

test conversions-lost-sample {a second ready with no sample edge since the first fails} -body {
    set table [dict create time {0 1 2 3 4} v(sample) {1.2 0 0 0 0} v(ready) {0 1.2 0 1.2 0}]
    measure::conversions $table 1.2
} -returnCodes error -match glob -result {*has no sample edge before it}

test conversions-none {a record with no ready fails} -body {
    measure::conversions [measure::read_table [makeFile [conversion_record 0] conversions_none.dat]] 1.2
} -returnCodes error -match glob -result {no conversion completed*}

test code-error-known {the error is taken after the zero code} -body {
    # 0.2 V is 204.8 LSB. Codes 514 at 0 V and 720 at 0.2 V give 206 - 204.8.
    format %.3f [measure::code_error_lsb {{0.0 514 0} {0.2 720 0}}]
} -result {1.200}

test code-error-sign {a code on the wrong side of zero is a large error} -body {
    format %.3f [measure::code_error_lsb {{0.0 512 0} {-0.2 717 0}}]
} -result {409.800}

test code-error-factor {a code at twice the input is caught} -body {
    expr {[measure::code_error_lsb {{0.0 512 0} {0.2 922 0}}] > 100}
} -result 1

test code-error-worst-order {the worst is found in either order} -body {
    list [format %.2f [measure::code_error_lsb {{0.0 512 0} {0.1 616 0} {0.2 716 0}}]] \
         [format %.2f [measure::code_error_lsb {{0.2 716 0} {0.1 616 0} {0.0 512 0}}]]
} -result {1.60 1.60}

test code-error-no-zero {without a 0 V conversion there is no answer} -body {
    measure::code_error_lsb {{0.2 716 0}}
} -returnCodes error -match glob -result {no conversion of 0 V*}

# OFFSET AND GAIN

test offset-known {decisions and r9 give the input-referred value} -body {
    # +1 then zeros: 250 mV; r9 = -0.512 V adds -1 mV.
    format %.3f [measure::offset_mv {1 0 0 0 0 0 0 0 0} -0.512]
} -result {249.000}

test offset-sign {the sign of the decisions counts} -body {
    format %.3f [measure::offset_mv {0 -1 1 0 0 0 0 0 0} 0.0]
} -result {62.500}

test offset-signed {a negative offset keeps its sign before the magnitude} -body {
    list [format %.3f [measure::input_referred_mv {-1 0 0 0 0 0 0 0 0} 0.512]] \
         [format %.3f [measure::offset_mv {-1 0 0 0 0 0 0 0 0} 0.512]]
} -result {-249.000 249.000}

test offset-count {eight decisions fail} -body {
    measure::offset_mv {0 0 0 0 0 0 0 0} 0.0
} -returnCodes error -match glob -result {*nine decisions*}

test offset-garbled {a decision of 2 fails} -body {
    measure::offset_mv {2 0 0 0 0 0 0 0 0} 0.0
} -returnCodes error -match glob -result {*is not -1, 0 or +1}

proc control_table {a_p a_n b_p b_n} {
    dict create time {0 1} v(a_p2) [list $a_p $a_p] v(a_n1) [list $a_n $a_n] \
        v(b_p2) [list $b_p $b_p] v(b_n1) [list $b_n $b_n]
}

test decision-each-bank {either bank's controls give the decision, with its sign} -body {
    list [measure::decision_at [control_table 1.2 0 0 0] 0.5 1.2] \
         [measure::decision_at [control_table 0 0 0 1.2] 0.5 1.2] \
         [measure::decision_at [control_table 0 0 0 0] 0.5 1.2]
} -result {1 -1 0}

test decision-both {both choices at once fail} -body {
    measure::decision_at [control_table 1.2 0 0 1.2] 0.5 1.2
} -returnCodes error -match glob -result {both reference choices*}

test held-residue-known {plate charge with and without the parasitic share} -body {
    # out 0.3 V, bottom 0.1 V, top 0.02 V: 0.2 - 0.02 = 0.18 V, less 0.05 * 0.02 with k = 0.05.
    list [format %.4f [measure::held_residue 0.3 0.02 0.1 0.0]] [format %.4f [measure::held_residue 0.3 0.02 0.1 0.05]]
} -result {0.1800 0.1790}

test parasitic-share-known {k from a move at constant charge, in either order} -body {
    # Charge q = (out + bottom) / 2 - top = k top + r: top from 0.02 to 0.42 V with k = 0.04.
    set r 0.1
    set first [list [expr {2 * ($r + 1.04 * 0.02)}] 0.02 0.0]
    set second [list [expr {2 * ($r + 1.04 * 0.42)}] 0.42 0.0]
    list [format %.4f [measure::parasitic_share {*}$first {*}$second]] \
         [format %.4f [measure::parasitic_share {*}$second {*}$first]]
} -result {0.0400 0.0400}

test parasitic-share-still {top plates that did not move give no answer} -body {
    measure::parasitic_share 0.3 0.02 0.1 0.4 0.02 0.1
} -returnCodes error -match glob -result {*did not move*}

test slope-known {slope of two levels, in either order} -body {
    list [measure::slope 0.1 0.2 -0.1 -0.2] [measure::slope -0.1 -0.2 0.1 0.2]
} -result {2.0 2.0}

test slope-equal {equal levels fail} -body {
    measure::slope 0.1 0.2 0.1 0.3
} -returnCodes error -match glob -result {*equal levels}

test worst-order {the largest magnitude is found in either order} -body {
    list [measure::worst {1.0 -3.0 2.0}] [measure::worst {2.0 -3.0 1.0}]
} -result {-3.0 -3.0}

test transfer-split-known {each term is the move of out between two events, and they sum} -body {
    lmap term [measure::transfer_split 0.200 0.185 0.210 0.222 0.2195] {format %.1f $term}
} -result {-15.0 25.0 12.0 -2.5 19.5}

test transfer-split-sign {a residue held below the ideal gives a negative error} -body {
    format %.1f [lindex [measure::transfer_split -0.200 -0.230 -0.215 -0.210 -0.212] end]
} -result {-12.0}

test transfer-split-garbled {a level that is not a number fails} -body {
    measure::transfer_split 0.2 0.19 nan-ish 0.21 0.2
} -returnCodes error -match glob -result {*is not a number}

test crossings-between-window {only crossings inside the window are returned, either direction} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1 0 1 0 1 0}
    list [measure::crossings_between $times $values 0.5 rise 1.5 6] \
         [measure::crossings_between $times $values 0.5 fall 0 2.5] \
         [measure::crossings_between $times $values 0.5 rise 5.5 6]
} -result {{2.5 4.5} 1.5 {}}

cleanupTests
