# ------------------------------------------------------------------------------
# test_cpu.tcl           known answers for the deck CPU time
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cpu_minutes.tcl]

# ---- stat lines --------------------------------------------------------------------
# Fields after the name: state ppid pgrp session tty tpgid flags minflt cminflt
# majflt cmajflt utime stime ...
set plain "4242 (ngspice) R 4100 4242 4100 0 -1 4194304 900 0 0 0 6000 300 0 0 20 0 1 0"

test stat-times {user and system ticks are fields 14 and 15} -body {
    set stat [cpu::parse_stat $plain]
    list [dict get $stat name] [dict get $stat parent] [dict get $stat user] [dict get $stat system]
} -result {ngspice 4100 6000 300}

test stat-not-swapped {user and system are not read the other way round} -body {
    set stat [cpu::parse_stat "7 (sh) S 6 7 6 0 -1 0 1 0 0 0 12 5 0 0 20 0 1 0"]
    list [dict get $stat user] [dict get $stat system]
} -result {12 5}

test stat-name-with-spaces {a name holding spaces and a parenthesis keeps the fields in place} -body {
    set stat [cpu::parse_stat "9 (a (b) c) S 8 9 8 0 -1 0 1 0 0 0 70 30 0 0 20 0 1 0"]
    list [dict get $stat name] [dict get $stat parent] [dict get $stat user]
} -result {{a (b) c} 8 70}

test stat-short {a cut stat line fails} -body {
    cpu::parse_stat "9 (sh) S 8 9 8"
} -returnCodes error -match glob -result {cpu: * fields*}

test stat-garbled {a stat line with text for the times fails} -body {
    cpu::parse_stat "9 (sh) S 8 9 8 0 -1 0 1 0 0 0 abc 30 0 0 20 0 1 0"
} -returnCodes error -match glob -result {cpu: 'abc'*}

test stat-empty {an empty stat line fails} -body {
    cpu::parse_stat ""
} -returnCodes error -match glob -result {cpu: no process name*}

test no-ngspice-above {a process with no ngspice above it fails} -body {
    cpu::ngspice_seconds [pid] 100
} -returnCodes error -match glob -result {cpu: no ngspice process*}

tcltest::cleanupTests
