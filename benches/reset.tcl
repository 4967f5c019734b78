# ------------------------------------------------------------------------------
# reset.tcl              unknown outputs of the logic through reset, Icarus
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/reset.tcl [--dir FOLDER]

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set sources [concat [lsort [glob -directory rtl *.sv]] [list tb/reset_tb.sv]]

# ---- options -------------------------------------------------------------------
set folder ""
if {[lindex $argv 0] eq "--dir" && [llength $argv] == 2} {
    set folder [lindex $argv 1]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh benches/reset.tcl \[--dir FOLDER\]"
    exit 2
}
if {$folder eq ""} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join build work reset]}]
}
set folder [file normalize $folder]
file mkdir $folder

proc fail {message} {
    puts stderr "reset.tcl: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ---- build and run -------------------------------------------------------------
set program [file join $folder reset_tb.vvp]
set log     [file join $folder reset.log]
set timing  [file join $folder reset.cpu]
if {[catch {exec /usr/bin/time -f {cpu %U %S} -o $timing iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
set status [catch {exec /usr/bin/time -a -f {cpu %U %S} -o $timing vvp -n $program > $log 2>@1}]

# CPU time of the compile and the run
set channel [open $timing]
set times [regexp -all -inline {cpu ([0-9.]+) ([0-9.]+)} [read $channel]]
close $channel
if {[llength $times] != 6} {
    fail "no CPU time for the compile and the run in $timing"
}
set cpu_total 0.0
foreach {match user system} $times { set cpu_total [expr {$cpu_total + $user + $system}] }
set channel [open $log]
set text [read $channel]
close $channel

foreach line [split $text \n] {
    if {[string match unknown* $line] && ![string match unknown_outputs* $line]} {
        puts $line
    }
}
if {$status || [regexp -all -line {^unknown_outputs = [0-9]+$} $text] != 1
        || ![regexp -line {^samples = ([0-9]+)$} $text -> samples] || $samples == 0} {
    fail "the reset test did not run to its end, see $log"
}
regexp -line {^unknown_outputs = ([0-9]+)$} $text -> unknown
puts "unknown_outputs = $unknown"
puts [format "cpu_minutes = %.3f" [expr {$cpu_total / 60.0}]]
