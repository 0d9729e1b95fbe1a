source [file join [file dirname [info script]] model.tcl]

lassign $argv action parameters output
if {$action ni {trials linearity} || ![file readable $parameters]} {
    puts stderr "usage: tclsh model_records.tcl trials|linearity PARAMETERS \[OUT\]"
    exit 2
}
set stem [file join [file dirname $parameters] $action]

switch $action {
    trials {
        foreach dbfs {-1.0 -0.5 -0.2} {
            set result [model::sine $parameters $dbfs $stem]
            puts [format "%+.1f dBFS  SNDR %.2f dB  SFDR %.2f dB  ENOB %.2f  largest spur in bin %d" \
                $dbfs [dict get $result sndr_db] [dict get $result sfdr_db] [dict get $result enob] [dict get $result spur_bin]]
        }
    }
    linearity {
        set result [model::linearity $parameters $stem]
        set channel [open $output w]
        puts $channel "# code dnl_lsb inl_lsb"
        set code 1
        foreach dnl [dict get $result dnl] inl [dict get $result inl] {
            puts $channel [format "%d %.4f %.4f" $code $dnl $inl]
            incr code
        }
        close $channel
        foreach name {dnl inl} {
            set values [dict get $result $name]
            set worst [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $values] end]
            set at [expr {[lsearch -exact $values $worst] + 1}]
            puts [format "%s from %+.3f to %+.3f LSB, worst %+.3f at code %d" [string toupper $name] \
                [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $worst $at]
        }
        set missing [llength [lsearch -all [lrange [dict get $result hits] 1 1022] 0]]
        puts "missing codes: $missing"
    }
}
