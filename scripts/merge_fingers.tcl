# Merges the fingers of each transistor in an extracted netlist into one device.
#
#   tclsh scripts/merge_fingers.tcl IN OUT
#
# Magic writes each finger of a multi-finger transistor as a device of its own, which doubles the
# transistors that ngspice evaluates in the drawn core. Fingers of one model, gate, bulk, length
# and finger width whose drain and source join the same two nets become one device: w is the sum,
# ng the count, and the drain and source areas and perimeters are summed side by side, so each
# junction keeps the diffusion that Magic found. Wiring capacitors and every other line pass
# unchanged.

proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number unit]} {
        error "not a number: $text"
    }
    if {$unit eq ""} {return [expr {double($number)}]}
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

proc parameters {words} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "not a parameter: $word"
        }
        dict set result $key $value
    }
    return $result
}

lassign $argv in out
if {$in eq "" || $out eq ""} {
    error "usage: tclsh scripts/merge_fingers.tcl IN OUT"
}
set handle [open $in]
set lines [split [read $handle] \n]
close $handle

set order {}
set groups [dict create]
set kept {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match X* [lindex $words 0]] || $model ni {sg13_lv_nmos sg13_lv_pmos}} {
        lappend kept [list line $line]
        continue
    }
    lassign [lrange $words 1 4] drain gate source bulk
    set values [parameters [lrange $words 6 end]]
    set ng [expr {[dict exists $values ng] ? int([dict get $values ng]) : 1}]
    set finger [expr {[si [dict get $values w]] / $ng}]
    set key [list $model $gate $bulk [dict get $values l] [format %.4g $finger] [lsort [list $drain $source]]]
    if {![dict exists $groups $key]} {
        lappend kept [list group $key]
        dict set groups $key [dict create name [lindex $words 0] drain $drain source $source \
            gate $gate bulk $bulk model $model values $values w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    set group [dict get $groups $key]
    dict set group w [expr {[dict get $group w] + [si [dict get $values w]]}]
    dict set group ng [expr {[dict get $group ng] + $ng}]
    # a finger written the other way round adds its drain to the group's source
    set flip [expr {$drain ne [dict get $group drain]}]
    foreach {side other} {ad as pd ps} {
        foreach {mine theirs} [list $side $other $other $side] {
            set value [expr {[dict exists $values $mine] ? [si [dict get $values $mine]] : 0.0}]
            set target [expr {$flip ? $theirs : $mine}]
            dict set group $target [expr {[dict get $group $target] + $value}]
        }
    }
    dict set groups $key $group
}

set handle [open $out w]
puts $handle "* written by scripts/merge_fingers.tcl from $in: the fingers of each transistor merged"
set merged 0
set devices 0
foreach entry $kept {
    lassign $entry kind item
    if {$kind eq "line"} {
        puts $handle $item
        continue
    }
    set group [dict get $groups $item]
    incr devices
    set values [dict get $group values]
    dict set values w [format %.6gu [expr {[dict get $group w] * 1e6}]]
    dict set values ng [dict get $group ng]
    foreach area {ad as} {dict set values $area [format %.6gp [expr {[dict get $group $area] * 1e12}]]}
    foreach length {pd ps} {dict set values $length [format %.6gu [expr {[dict get $group $length] * 1e6}]]}
    set text "[dict get $group name] [dict get $group drain] [dict get $group gate] [dict get $group source] [dict get $group bulk] [dict get $group model]"
    dict for {key value} $values {append text " $key=$value"}
    puts $handle $text
    if {[dict get $group ng] > 1} {incr merged}
}
close $handle
puts "$devices transistors, $merged of them merged from fingers"
