# Each ngspice run takes one core from the writing of its deck to the last change of its log.
proc decks {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path] && [file type $path] ne "link"} {
            lappend found {*}[decks $path]
        } elseif {[file extension $path] eq ".sp" && [file exists [file rootname $path].log]} {
            lappend found $path
        }
    }
    return $found
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh sim_minutes.tcl FOLDER ..."
    exit 2
}

set total 0.0
set minutes {}
foreach folder $argv {
    if {![file isdirectory $folder]} {
        puts stderr "no run folder at $folder"
        exit 1
    }
    foreach deck [decks $folder] {
        set seconds [expr {[file mtime [file rootname $deck].log] - [file mtime $deck]}]
        # The bench is the folder under spec/ or faults/, where signoff keeps one folder a bench.
        set parts [file split [string range $deck [string length $folder] end]]
        set at [lsearch -regexp $parts {^(spec|faults)$}]
        set bench [expr {$at >= 0 ? [join [lrange $parts $at [expr {$at + 1}]] /] : [lindex $parts 1]}]
        set key "[file tail $folder] $bench"
        dict incr runs $key
        if {![dict exists $minutes $key]} {
            dict set minutes $key 0.0
        }
        dict set minutes $key [expr {[dict get $minutes $key] + $seconds / 60.0}]
        set total [expr {$total + $seconds / 60.0}]
    }
}
if {![info exists runs]} {
    puts stderr "no ngspice runs under $argv"
    exit 1
}
foreach key [lsort [dict keys $runs]] {
    puts [format "%-40s %4d runs %7.1f min" $key [dict get $runs $key] [dict get $minutes $key]]
}
puts [format "simulation: %.0f CPU-minutes in all" $total]
