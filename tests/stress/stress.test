package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts stress.tcl]
source [file join [file dirname [info script]] .. .. scripts stress_out_post.tcl]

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

# SEVERAL INSTANCES
# In the pair deck xv's XM1 peaks at 1.5 V drain-source, above xu's 1.1 V, while xu's XM2 keeps
# the largest gate-source and gate-drain voltages.

set pair $cases/stress_out_deck.sp

proc rounded_entries {entries} {
    set result {}
    foreach entry [lsort $entries] {
        lassign $entry device kind state volts amperes
        lappend result [list $device $kind $state [format %.3f $volts] [format %.3g $amperes]]
    }
    return $result
}

test worst-of-known {largest voltages over two instances, named by instance} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    rounded [stress_out::worst_of $table [stress::devices $cell probe] $pair $cell probe {xu xv}]
} -result {gs 1.400 xu.XM2 gd 1.400 xu.XM2 ds 1.500 xv.XM1}

test worst-of-reversed {the instance order does not change the answer} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    rounded [stress_out::worst_of $table [stress::devices $cell probe] $pair $cell probe {xv xu}]
} -result {gs 1.400 xu.XM2 gd 1.400 xu.XM2 ds 1.500 xv.XM1}

test worst-of-skip {a skipped window applies to every instance} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    rounded [stress_out::worst_of $table [stress::devices $cell probe] $pair $cell probe {xu xv} \
        {{0.5e-9 1.5e-9}}]
} -result {gs 1.400 xu.XM2 gd 1.400 xu.XM2 ds 0.600 xu.XM2}

test worst-of-missing-instance {an instance that is not in the deck fails} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    stress_out::worst_of $table [stress::devices $cell probe] $pair $cell probe {xu xw}
} -returnCodes error -match glob -result {no instance xw in *}

# STATES AND CURRENTS

set states {{0 1.5e-9 first} {1.5e-9 3e-9 second}}

test state-known {a time takes the state that holds it, the boundary going to the later one} -body {
    list [stress_out::state_at $states 0] [stress_out::state_at $states 1.5e-9] \
        [stress_out::state_at $states 2e-9]
} -result {first second second}

test state-outside {a time outside every state fails} -body {
    stress_out::state_at $states 3e-9
} -returnCodes error -result {no state holds 3e-09 s}

test current-column {the drain current column is found whatever the model} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    list [stress_out::current_column $table xu XM1] [stress_out::current_column $table xu XM2]
} -result {{@n.xu.xm1.nsg13_lv_nmos[ids]} {@n.xu.xm2.nsg13_lv_pmos[ids]}}

test current-column-missing {a device without a current column fails} -body {
    set table [measure::read_table $cases/stress_out_no_current.dat]
    stress_out::current_column $table xv XM1
} -returnCodes error -result {no single drain current column for xv.XM1}

# XU beyond 1.0 V: XM1 at 1.1 V drain-source in the first state with -5 uA, XM2 at 1.4 V gate-source
# and gate-drain in the second with -3 nA. Samples under the limit carry larger currents and must
# not count.

test over-known {devices, kinds and states beyond the limit with their currents} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    rounded_entries [stress_out::over_limit $table [stress::devices $cell probe] \
        [stress::wiring $pair xu $cell probe] xu $states 1.0]
} -result {{xu.XM1 ds first 1.100 5e-06} {xu.XM2 gd second 1.400 3e-09} {xu.XM2 gs second 1.400 3e-09}}

test over-reversed {the device order does not change the answer} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    rounded_entries [stress_out::over_limit $table [lreverse [stress::devices $cell probe]] \
        [stress::wiring $pair xu $cell probe] xu $states 1.0]
} -result {{xu.XM1 ds first 1.100 5e-06} {xu.XM2 gd second 1.400 3e-09} {xu.XM2 gs second 1.400 3e-09}}

test over-none {a limit above every voltage lists nothing} -body {
    set table [measure::read_table $cases/stress_out_good.dat]
    stress_out::over_limit $table [stress::devices $cell probe] [stress::wiring $pair xv $cell probe] xv \
        $states 1.5
} -result {}

test over-missing-current {a device beyond the limit without a current column fails} -body {
    set table [measure::read_table $cases/stress_out_no_current.dat]
    stress_out::over_limit $table [stress::devices $cell probe] [stress::wiring $pair xv $cell probe] xv \
        $states 1.0
} -returnCodes error -result {no single drain current column for xv.XM1}

cleanupTests
