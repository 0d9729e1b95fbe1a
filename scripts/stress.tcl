# Largest terminal voltages of the MOS devices of one subcircuit instance, from a transient table.

source [file join [file dirname [info script]] measure.tcl]

namespace eval stress {
    variable models {sg13_lv_nmos sg13_lv_pmos}
}

# NETLISTS

# Lines of a SPICE file, continuations joined, comments and inline comments dropped.
proc stress::lines {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    foreach line [split $text "\n"] {
        regsub {;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path starts with a continuation line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Body of a subcircuit: its ports and its element lines.
proc stress::subcircuit {path name} {
    set ports ""
    set body {}
    set inside 0
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $words
        }
    }
    if {$ports eq ""} {
        error "no subcircuit $name in $path"
    }
    error "subcircuit $name in $path has no .ends"
}

# MOS devices of a subcircuit, each as {name drain gate source}.
proc stress::devices {path name} {
    variable models
    lassign [subcircuit $path $name] ports body
    set result {}
    foreach words $body {
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
            continue
        }
        if {[lsearch -exact $models [lindex $words 5]] < 0} {
            continue
        }
        lappend result [lrange $words 0 3]
    }
    if {[llength $result] == 0} {
        error "subcircuit $name in $path has no MOS device"
    }
    return $result
}

# Deck nodes on the ports of an instance, as a dict from port to node.
proc stress::wiring {deck instance path name} {
    set ports [lindex [subcircuit $path $name] 0]
    foreach line [lines $deck] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            set nodes [lrange $words 1 end-1]
            if {[lindex $words end] ne $name || [llength $nodes] != [llength $ports]} {
                error "$instance in $deck is not a $name with [llength $ports] ports"
            }
            set result [dict create]
            foreach port $ports node $nodes {
                dict set result $port $node
            }
            return $result
        }
    }
    error "no instance $instance in $deck"
}

# VOLTAGES

# Values of a subcircuit node over the record: a port reads the deck node that it is wired to,
# an inner node reads INSTANCE.NODE, and ground reads zero.
proc stress::node_values {table wiring instance node} {
    if {[dict exists $wiring $node]} {
        set node [dict get $wiring $node]
    } else {
        set node [string tolower $instance.$node]
    }
    if {$node eq "0" || $node eq "gnd"} {
        return [lrepeat [llength [measure::column $table time]] 0.0]
    }
    return [measure::column $table [string tolower $node]]
}

# Largest |Vgs|, |Vgd| and |Vds| over the record and the devices, as a dict from gs, gd and ds
# to {volts device}. Samples inside any {from to} of skip are left out.
proc stress::worst {table devices wiring instance {skip {}}} {
    set times [measure::column $table time]
    set kept {}
    foreach time $times {
        set keep 1
        foreach window $skip {
            lassign $window from to
            if {$time >= $from && $time <= $to} {
                set keep 0
            }
        }
        lappend kept $keep
    }
    if {[lsearch -exact $kept 1] < 0} {
        error "every sample of the record is skipped"
    }

    set result [dict create gs {-1 ""} gd {-1 ""} ds {-1 ""}]
    foreach device $devices {
        lassign $device name drain gate source
        set d [node_values $table $wiring $instance $drain]
        set g [node_values $table $wiring $instance $gate]
        set s [node_values $table $wiring $instance $source]
        set peak [dict create gs 0.0 gd 0.0 ds 0.0]
        foreach vd $d vg $g vs $s keep $kept {
            if {!$keep} {
                continue
            }
            foreach kind {gs gd ds} value [list [expr {abs($vg - $vs)}] [expr {abs($vg - $vd)}] [expr {abs($vd - $vs)}]] {
                if {$value > [dict get $peak $kind]} {
                    dict set peak $kind $value
                }
            }
        }
        foreach kind {gs gd ds} {
            if {[dict get $peak $kind] > [lindex [dict get $result $kind] 0]} {
                dict set result $kind [list [dict get $peak $kind] $name]
            }
        }
    }
    return $result
}
