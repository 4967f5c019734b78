# ------------------------------------------------------------------------------
# test_pump_alone.tcl    known answers for the pump window measurement
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests stubdeck.tcl]

# ---- the bench's own control block on a stand-in pump ----------------------------
proc control_block {} {
    global root
    set text [stubdeck::text [file join $root benches pump_alone.sp]]
    if {![regexp {(?w)^\.control$.*?^\.endc$} $text block]} {
        error "no control block in pump_alone.sp"
    }
    return $block
}

# Runs the stand-in with the bench's measurement, returns a dict of the
# printed figures and the key errors (the count of ngspice error lines).
proc run_stub {name} {
    global root cases
    set body [stubdeck::text [file join $cases pump_stub_$name.cir]]
    # sign-off gives the deck ROOT, the project's folder
    set block [string map [list ".control\n" ".control\nsetcs ROOT = $root\n"] [control_block]]
    stubdeck::run [file join $root build work tests pump_alone] $name \
        [list "pump window measurement on $name" $body $block .end]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- known answers -------------------------------------------------------------------
test pump-window-up-worse {UP changes 2.4 and DN 1.1 percent, UP is 1.2 mA and DN 1.1} -body {
    set f [run_stub up_worse]
    list [dict get $f errors] \
        [close_to [dict get $f window_pct] 2.4 0.01] \
        [close_to [dict get $f up_window_pct] 2.4 0.01] \
        [close_to [dict get $f dn_window_pct] 1.1 0.01] \
        [close_to [dict get $f updn_pct] 8.696 0.01] \
        [close_to [dict get $f iup_ma] 1.2 0.001] \
        [dict exists $f cpu_minutes]
} -result {0 1 1 1 1 1 1}

test pump-window-dn-worse {the same values the other way round} -body {
    set f [run_stub dn_worse]
    list [dict get $f errors] \
        [close_to [dict get $f window_pct] 2.4 0.01] \
        [close_to [dict get $f updn_pct] -8.696 0.01] \
        [close_to [dict get $f idn_ma] 1.2 0.001]
} -result {0 1 1 1}

# ---- inputs that must fail -----------------------------------------------------------
test pump-window-no-source {no cp source: an error and no window} -body {
    set f [run_stub no_source]
    list [expr {[dict get $f errors] > 0}] [dict exists $f window_pct]
} -result {1 0}

test pump-window-dead {no current: an error and no window} -body {
    set f [run_stub dead]
    list [expr {[dict get $f errors] > 0}] [dict exists $f window_pct]
} -result {1 0}

test pump-window-reversed {UP current of the wrong sign: an error and no window} -body {
    set f [run_stub reversed]
    list [expr {[dict get $f errors] > 0}] [dict exists $f window_pct]
} -result {1 0}
