package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts stress.tcl]

set cases [file join [file dirname [info script]] .. cases]
set cell $cases/stress_cell.spice
set deck $cases/stress_deck.sp

proc rounded {worst} {
    set result {}
    foreach kind {gs gd ds} {
        lassign [dict get $worst $kind] volts device
        lappend result $kind [format %.3f $volts] $device
    }
    return $result
}

# NETLISTS

test devices-known {MOS devices of one subcircuit, continuation joined, capacitor left out} -body {
    stress::devices $cell probe
} -result {{XM1 a b inner} {XM2 inner c vss}}

test devices-missing-subcircuit {a subcircuit that is not in the file fails} -body {
    stress::devices $cell nothing
} -returnCodes error -match glob -result {no subcircuit nothing in *}

test devices-missing-file {a missing netlist fails} -body {
    stress::devices $cases/no_such_cell.spice probe
} -returnCodes error -match glob -result {no netlist at *}

test wiring-known {ports map to the deck nodes in order} -body {
    stress::wiring $deck xu $cell probe
} -result {a n1 b n2 c n3 vss 0}

test wiring-short {an instance with too few nodes fails} -body {
    stress::wiring $deck xshort $cell probe
} -returnCodes error -match glob -result {xshort in * is not a probe with 4 ports}

test wiring-missing {a missing instance fails} -body {
    stress::wiring $deck xnone $cell probe
} -returnCodes error -match glob -result {no instance xnone in *}

# WORST VOLTAGES
# XM1 peaks at 0.4, 1.0 and 1.1 V, XM2 at 1.4, 1.4 and 0.6 V, so the worst drain-source voltage
# is on the first device and the others on the second.

test worst-known {largest voltages and their devices} -body {
    set table [measure::read_table $cases/stress_good.dat]
    rounded [stress::worst $table [stress::devices $cell probe] [stress::wiring $deck xu $cell probe] xu]
} -result {gs 1.400 XM2 gd 1.400 XM2 ds 1.100 XM1}

test worst-reversed {the device order does not change the answer} -body {
    set table [measure::read_table $cases/stress_good.dat]
    set devices [lreverse [stress::devices $cell probe]]
    rounded [stress::worst $table $devices [stress::wiring $deck xu $cell probe] xu]
} -result {gs 1.400 XM2 gd 1.400 XM2 ds 1.100 XM1}

test worst-skip {a skipped window takes its samples out} -body {
    set table [measure::read_table $cases/stress_good.dat]
    rounded [stress::worst $table [stress::devices $cell probe] [stress::wiring $deck xu $cell probe] xu \
        {{0.5e-9 1.5e-9}}]
} -result {gs 1.400 XM2 gd 1.400 XM2 ds 0.600 XM2}

test worst-skip-all {a record that is skipped whole fails} -body {
    set table [measure::read_table $cases/stress_good.dat]
    stress::worst $table [stress::devices $cell probe] [stress::wiring $deck xu $cell probe] xu {{0 1}}
} -returnCodes error -result {every sample of the record is skipped}

test worst-missing-node {a node without a column fails} -body {
    set table [measure::read_table $cases/stress_missing.dat]
    stress::worst $table [stress::devices $cell probe] [stress::wiring $deck xu $cell probe] xu
} -returnCodes error -result {table has no column xu.inner}

test worst-garbled {a garbled table fails} -body {
    measure::read_table $cases/stress_garbled.dat
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
