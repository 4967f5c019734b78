# ------------------------------------------------------------------------------
# corner.tcl             model header of one corner for design runs
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/corner.tcl CORNER OUTFILE
#
# The corners are read from signoff/minrot.limits.toml, so design runs and
# sign-off use the same process, supply, temperature and coil scaling. The
# crossings of scripts/crossings.tcl are accepted as well, with the coil scaling
# of the locked corner on the same process.

package require Tcl 8.6

proc read_corners {path} {
    set corners {}
    set current {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match {\[\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            set inside 0
            continue
        }
        if {![info exists inside] || !$inside} continue
        if {[regexp {^(\w+)\s*=\s*\{(.*)\}$} $line -> key body]} {
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\w+)\s*=\s*([-0-9.eE+]+)\s*$} $pair -> name value]} {
                    dict set current params $name $value
                }
            }
        } elseif {[regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $current]} { lappend corners $current }
    close $channel
    return $corners
}

proc header {corner} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    set rescap [expr {$res eq "typical" ? "nom" : $res}]
    set capcap [expr {$cap eq "typical" ? "nom" : $cap}]

    set lines [list "* design run at [dict get $corner name]"]
    foreach param {MC_MM_SWITCH MC_PR_SWITCH} { lappend lines ".param $param=0" }
    foreach param {corner_factor process_mc_factor mismatch_factor} { lappend lines ".param $param=1" }
    foreach file [list parameters_fet_$process parameters_res_$rescap parameters_cap_$capcap \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$file.spice"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_${cap}.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_${cap}__lin.spice"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $corner params] { lappend lines ".param $name=$value" }
    return [join $lines \n]\n
}

proc find_corner {name locked} {
    foreach corner $locked {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    foreach crossing $::crossings::corners {
        if {[dict get $crossing name] ne $name} continue
        foreach corner $locked {
            if {[dict get $corner process] eq [dict get $crossing process]} {
                dict set crossing params [dict get $corner params]
                return $crossing
            }
        }
        error "corner.tcl: no locked corner on process [dict get $crossing process] for $name"
    }
    error "corner.tcl: no corner named $name"
}

lassign $argv name outfile
if {$name eq "" || $outfile eq ""} {
    puts stderr "usage: tclsh scripts/corner.tcl CORNER OUTFILE"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
if {[catch {
    find_corner $name [read_corners [file join $root signoff minrot.limits.toml]]
} corner]} {
    puts stderr $corner
    exit 1
}
file mkdir [file dirname $outfile]
set channel [open $outfile w]
puts -nonewline $channel [header $corner]
close $channel
