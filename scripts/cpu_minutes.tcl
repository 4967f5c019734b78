# ------------------------------------------------------------------------------
# cpu_minutes.tcl        CPU minutes of the calling ngspice run
# ------------------------------------------------------------------------------
#
# usage: from a deck's control block, shell tclsh $ROOT/scripts/cpu_minutes.tcl
#
# ngspice reports only elapsed time, so the CPU time of a deck bench is read
# from /proc for the nearest ngspice process above this one.

package require Tcl 8.6

namespace eval cpu {}

# Parses one /proc/PID/stat line into a dict of name, parent and the user and
# system time in clock ticks. The name sits in parentheses and may itself hold
# spaces or parentheses, so the fields are counted from the last ")".
proc cpu::parse_stat {text} {
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 1 || $close < $open} {
        error "cpu: no process name in '$text'"
    }
    set name [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 13} {
        error "cpu: [llength $fields] fields after the process name, need 13 or more"
    }
    set parent [lindex $fields 1]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    foreach value [list $parent $user $system] {
        if {![string is entier -strict $value]} {
            error "cpu: '$value' in a stat line is not a count"
        }
    }
    return [dict create name $name parent $parent user $user system $system]
}

# Walks up from pid to the first process named ngspice and returns its CPU
# seconds.
proc cpu::ngspice_seconds {pid ticks} {
    while {$pid > 1} {
        set channel [open /proc/$pid/stat]
        set stat [cpu::parse_stat [read $channel]]
        close $channel
        if {[dict get $stat name] eq "ngspice"} {
            return [expr {([dict get $stat user] + [dict get $stat system]) / double($ticks)}]
        }
        set pid [dict get $stat parent]
    }
    error "cpu: no ngspice process above [pid]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set ticks [exec getconf CLK_TCK]
    puts [format "cpu_minutes = %.3f" [expr {[cpu::ngspice_seconds [pid] $ticks] / 60.0}]]
}
