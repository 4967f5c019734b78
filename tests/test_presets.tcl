# ------------------------------------------------------------------------------
# test_presets.tcl       known answers for the presets deck's supply shift
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts crossings.tcl]
source [file join $root tests stubdeck.tcl]

# ---- the deck's own shift section on written frequencies --------------------------
# Runs the section on the frequencies of one case file, after an operating
# point of a stub circuit, since ngspice in batch mode needs an analysis.
proc run_case {name} {
    global root cases
    set body [stubdeck::text [file join $cases presets_$name.ngc]]
    set section [stubdeck::section [file join $root benches blocks presets.sp] \
                     "* ---- shift at each preset" "echo oscillation_failures"]
    stubdeck::run [file join $root build work tests presets] $name \
        [list "presets deck shift on $name" "vstub a 0 0" "rstub a 0 1" \
             .control op $body $section .endc .end]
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

test presets-worst {30 mV at preset 2 and 40 mV at preset 5, from either supply in either order: 40} -body {
    set result {}
    foreach name {worst_high worst_low} {
        set f [run_case $name]
        lappend result [dict get $f errors] \
            [close_to [dict get $f preset2_shift_mv] 30 0.01] \
            [close_to [dict get $f preset5_shift_mv] 40 0.01] \
            [close_to [dict get $f preset_shift_max_mv] 40 0.01]
    }
    set result
} -result {0 1 1 1 0 1 1 1}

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
