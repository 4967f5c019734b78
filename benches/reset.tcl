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
if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
set status [catch {exec vvp -n $program > $log 2>@1}]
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
