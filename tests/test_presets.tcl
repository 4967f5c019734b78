# ------------------------------------------------------------------------------
# test_presets.tcl       known answers for the presets deck's supply shift
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts crossings.tcl]

# ---- the deck's own shift section on written frequencies --------------------------
proc shift_section {} {
    global root
    set file [open [file join $root benches blocks presets.sp]]
    set text [read $file]
    close $file
    set first [string first "* ---- shift at each preset" $text]
    set last [string first "echo oscillation_failures" $text]
    if {$first < 0 || $last < $first} {
        error "no shift section in presets.sp"
    }
    return [string range $text $first [expr {$last - 1}]]
}

# Runs the section on the frequencies of one case file, after an operating
# point of a stub circuit, since ngspice in batch mode needs an analysis. Returns a dict of the
# printed figures and the count of ngspice error lines.
proc run_case {name} {
    global root cases
    set folder [file join $root build work tests presets]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set stub [open [file join $cases presets_$name.ngc]]
    set body [read $stub]
    close $stub
    set out [open $deck w]
    puts $out "presets deck shift on $name"
    puts $out "vstub a 0 0"
    puts $out "rstub a 0 1"
    puts $out ".control"
    puts $out "op"
    puts $out $body
    puts $out [shift_section]
    puts $out ".endc"
    puts $out ".end"
    close $out
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create errors 0]
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*error} $line]} {dict incr figures errors}
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- known answers -------------------------------------------------------------------
test presets-linear {+2 and -1 MHz on 100 MHz/V give 20 mV at every preset, the ends too} -body {
    set f [run_case linear]
    list [dict get $f errors] \
        [close_to [dict get $f preset0_shift_mv] 20 0.01] \
        [close_to [dict get $f preset3_shift_mv] 20 0.01] \
        [close_to [dict get $f preset7_shift_mv] 20 0.01] \
        [close_to [dict get $f preset4_slope_mhz_per_v] 100 0.01] \
        [close_to [dict get $f preset_shift_max_mv] 20 0.01]
} -result {0 1 1 1 1 1}

test presets-worst-high {30 mV from 1.71 V at one preset, 40 mV from 1.89 V at another: 40} -body {
    set f [run_case worst_high]
    list [dict get $f errors] \
        [close_to [dict get $f preset2_shift_mv] 30 0.01] \
        [close_to [dict get $f preset5_shift_mv] 40 0.01] \
        [close_to [dict get $f preset_shift_max_mv] 40 0.01]
} -result {0 1 1 1}

test presets-worst-low {the same shifts the other way round, a fall and a rise: 40} -body {
    set f [run_case worst_low]
    list [dict get $f errors] \
        [close_to [dict get $f preset2_shift_mv] 30 0.01] \
        [close_to [dict get $f preset5_shift_mv] 40 0.01] \
        [close_to [dict get $f preset_shift_max_mv] 40 0.01]
} -result {0 1 1 1}

# ---- inputs that must fail -----------------------------------------------------------
# A shift that cannot be read must fail the crossing check: an ngspice error, a
# missing figure or a figure that is not a finite number all do.
proc shift_fails {f} {
    set figures [dict create oscillation_failures {0 1}]
    if {[dict exists $f preset_shift_max_mv]} {
        dict set figures preset_shift_max_mv [list [dict get $f preset_shift_max_mv] 1]
    }
    set checks [crossings::check_run presets $figures ok {}]
    set failed [expr {[dict get $f errors] > 0}]
    foreach check $checks {
        lassign $check name text pass
        if {!$pass} { set failed 1 }
    }
    return $failed
}

test presets-flat {no slope at 1.8 V fails} -body {
    shift_fails [run_case flat]
} -result 1

test presets-short {frequencies of two supplies only fail} -body {
    shift_fails [run_case short]
} -result 1

test presets-limit {a 25 mV shift fails the crossing limit, 15 mV passes} -body {
    list [shift_fails [dict create errors 0 preset_shift_max_mv 25.0]] \
        [shift_fails [dict create errors 0 preset_shift_max_mv 15.0]]
} -result {1 0}
