# ------------------------------------------------------------------------------
# flowreport.tcl         slack, derate and violations from flow reports
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {![file isfile $path]} {
        error "flowreport: no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---- slack ---------------------------------------------------------------------
# Smallest slack over every path that report_checks printed (one a path
# group). A slack line that does not parse, or whose sign disagrees with its
# verdict, fails.
proc flowreport::worst_slack {text} {
    set worst ""
    foreach line [split $text \n] {
        if {[string first "slack (" $line] < 0} {
            continue
        }
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "flowreport: unreadable slack line '[string trim $line]'"
        }
        if {($verdict eq "MET") != ($value >= 0)} {
            error "flowreport: slack $value marked $verdict"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "flowreport: no slack in the report"
    }
    return $worst
}

# ---- derate --------------------------------------------------------------------
# Smallest on-chip variation margin in percent over early and late, cell and
# net delays, clock and data, rise and fall, as write_sdc gives the derates
# back. Every one of the 16 cases must be set.
proc flowreport::derate_pct {text} {
    set margins {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "set_timing_derate"} {
            continue
        }
        set timing {}
        set kinds {}
        set paths {}
        set edges {}
        set value ""
        foreach word [lrange $words 1 end] {
            switch -- $word {
                -early       { lappend timing early }
                -late        { lappend timing late }
                -cell_delay  { lappend kinds cell }
                -net_delay   { lappend kinds net }
                -cell_check  { lappend kinds check }
                -clock       { lappend paths clock }
                -data        { lappend paths data }
                -rise        { lappend edges rise }
                -fall        { lappend edges fall }
                default {
                    if {$value eq "" && [string is double -strict $word]} {
                        set value $word
                    }
                }
            }
        }
        if {$value eq "" || [llength $timing] != 1} {
            error "flowreport: unreadable derate line '[string trim $line]'"
        }
        if {![llength $kinds]} { set kinds {cell net check} }
        if {![llength $paths]} { set paths {clock data} }
        if {![llength $edges]} { set edges {rise fall} }
        set margin [expr {$timing eq "early" ? (1.0 - $value) * 100.0 : ($value - 1.0) * 100.0}]
        foreach kind $kinds {
            foreach path $paths {
                foreach edge $edges {
                    set key [list $timing $kind $path $edge]
                    if {![dict exists $margins $key] || $margin < [dict get $margins $key]} {
                        dict set margins $key $margin
                    }
                }
            }
        }
    }
    set smallest ""
    foreach timing {early late} {
        foreach kind {cell net} {
            foreach path {clock data} {
                foreach edge {rise fall} {
                    set key [list $timing $kind $path $edge]
                    if {![dict exists $margins $key]} {
                        error "flowreport: no $timing $kind derate on $path $edge edges"
                    }
                    set margin [dict get $margins $key]
                    if {$smallest eq "" || $margin < $smallest} {
                        set smallest $margin
                    }
                }
            }
        }
    }
    return [format %.2f $smallest]
}

# ---- routing -------------------------------------------------------------------
# Violations in the detailed router's DRC report, which must agree with the
# last count in its log.
proc flowreport::drc_violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} $report]
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)} $log]
    if {![llength $counts]} {
        error "flowreport: no violation count in the detailed route log"
    }
    set logged [lindex $counts end]
    if {$logged != $listed} {
        error "flowreport: the route log counts $logged violations and its report lists $listed"
    }
    return $listed
}

# Nets that break the antenna rule in the last check_antennas of a log. Its
# report file is left empty when every net passes, so the count is read from
# the log.
proc flowreport::antenna_violations {log} {
    set counts [regexp -all -inline -line {ANT-0002\] Found ([0-9]+) net violations} $log]
    if {![llength $counts]} {
        error "flowreport: no antenna count in the log"
    }
    return [lindex $counts end]
}

# ---- checks and CPU time -------------------------------------------------------
# Lines of check_setup -verbose, each a warning. An empty report is clean.
proc flowreport::setup_warnings {text} {
    set warnings {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend warnings [string trim $line]
        }
    }
    return $warnings
}

# CPU seconds from /usr/bin/time -f {cpu %U %S} lines, exactly runs of them
proc flowreport::cpu_seconds {text runs} {
    set times [regexp -all -inline -line {^cpu ([0-9.]+) ([0-9.]+)$} $text]
    if {[llength $times] != 3 * $runs} {
        error "flowreport: [expr {[llength $times] / 3}] CPU times for $runs runs"
    }
    set total 0.0
    foreach {match user system} $times {
        set total [expr {$total + $user + $system}]
    }
    return $total
}
