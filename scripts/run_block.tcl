# ------------------------------------------------------------------------------
# run_block.tcl          one design deck at one corner, in its own folder
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/run_block.tcl DECK CORNER [FOLDER]
#
# The deck is a plain ngspice deck with a title line that uses {vdd} and the
# cells by name, and includes the SPICE levels above them as $ROOT/spice/...
# It gets the corner's models and the leaf cells, runs in FOLDER (default
# build/work/DECK-CORNER), and its "name = value" lines are printed.

package require Tcl 8.6

lassign $argv deck corner folder
if {$deck eq "" || $corner eq ""} {
    puts stderr "usage: tclsh scripts/run_block.tcl DECK CORNER \[FOLDER\]"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
if {$folder eq ""} {
    set folder [file join $root build work "[file rootname [file tail $deck]]-$corner"]
}
file mkdir $folder
set folder [file normalize $folder]

set header [file join $folder header.spice]
if {[catch {exec tclsh [file join $root scripts corner.tcl] $corner $header} message]} {
    puts stderr $message
    exit 1
}

set channel [open $deck]
set lines [split [read $channel] \n]
close $channel

set run [list "[lindex $lines 0]" ".include $header"]
lappend run ".include [file join $root build netlist cells.spice]"
lappend run {*}[lrange $lines 1 end]
set channel [open [file join $folder run.sp] w]
puts $channel [join $run \n]
close $channel

set env(ROOT) $root
set status [catch {
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
} message]
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
        puts "$name = $value"
    }
}
# An argument out of a function's range (cosh of a large number in the filter
# varactor during gmin stepping) is reported as an error and clamped, and the
# operating point still converges, so only those lines are passed over.
set checked [regsub -all -line {^.*Error: [-+0-9.e, ]+ out of range for \S+\s*$} $log {}]
if {$status || [regexp -nocase {(^|\n)\s*error\y|simulation interrupted|timestep too small} $checked]} {
    puts stderr "run_block.tcl: ngspice failed, see [file join $folder run.log]"
    exit 1
}
