# ------------------------------------------------------------------------------
# test_pfd_pulse.tcl     known answers for the pump deck's PFD pulse
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests stubdeck.tcl]

# ---- the deck's own pulse section on a stand-in PFD ------------------------------
# Runs the stand-in with the deck's section and prints the overlap that the
# section leaves, through a resistor of overlap in ps as Ohm. Returns a dict of
# the printed figures and the count of ngspice error lines.
proc run_stub {name} {
    global root cases
    set body [stubdeck::text [file join $cases pfd_pulse_$name.cir]]
    set section [stubdeck::section [file join $root benches blocks pump.sp] \
                     "* ---- minimum PFD pulse" "* ---- quiescent power"]
    stubdeck::run [file join $root build work tests pfd_pulse] $name \
        [list "pump deck PFD pulse on $name" $body .control $section op \
             {let overlap_ohm = @rov[resistance]} {echo "overlap_ohm = $&overlap_ohm"} .endc .end]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- known answers -------------------------------------------------------------------
test pfd-pulse-dn-short {UP 350 ps and DN 200 ps in the second pair give 200 ps} -body {
    set f [run_stub dn_short]
    list [dict get $f errors] \
        [close_to [dict get $f pfd_min_pulse_ps] 200 2] \
        [close_to [dict get $f overlap_ohm] 200 2]
} -result {0 1 1}

test pfd-pulse-up-short {the same values the other way round} -body {
    set f [run_stub up_short]
    list [dict get $f errors] \
        [close_to [dict get $f pfd_min_pulse_ps] 200 2] \
        [close_to [dict get $f overlap_ohm] 200 2]
} -result {0 1 1}

# ---- inputs that must fail -----------------------------------------------------------
test pfd-pulse-no-dn {DN never rises: an error and no pulse} -body {
    set f [run_stub no_dn]
    list [expr {[dict get $f errors] > 0}] [dict exists $f pfd_min_pulse_ps]
} -result {1 0}

test pfd-pulse-glitch {a 40 ps DN glitch is no reset pulse} -body {
    set f [run_stub glitch]
    expr {[dict get $f errors] > 0}
} -result 1
