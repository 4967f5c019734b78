# ------------------------------------------------------------------------------
# test_decode.tcl        known answers for the decode bench's measurement
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests stubdeck.tcl]

# ---- the bench's own measurement on a stand-in decode --------------------------------
# The stand-in gives every select its ideal level 300 ps after each strobe, plus
# the swings that the case writes. stop shortens the run for the garbled case.
proc run_stub {name {stop 268n}} {
    global root cases
    set body [stubdeck::text [file join $cases decode_standin.cir]]
    append body [stubdeck::text [file join $cases decode_$name.cir]]
    set section [stubdeck::section [file join $root benches blocks decode.sp] \
                     "let vhalf = " "shell tclsh"]
    stubdeck::run [file join $root build work tests decode] ${name}_$stop \
        [list "decode bench measurement on $name" $body .control "tran 2p $stop 0 10p" $section .endc .end]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- known answers -------------------------------------------------------------------
# The 10 fF behind 1 kOhm puts every select crossing 6.9 ps after the stand-in's
# 300 ps.
test decode-swing-coarse-up {500 mV at step 15 to 16 and 300 mV at 31 to 0 give a worst of 500 mV} -body {
    set f [run_stub coarse_up]
    list [dict get $f errors] [dict get $f pattern_errors] [dict get $f count_errors] \
        [close_to [dict get $f steady_glitch_15_16_mv] 500 10] \
        [close_to [dict get $f steady_glitch_31_0_mv] 300 10] \
        [close_to [dict get $f steady_glitch_16_15_mv] 0 5] \
        [close_to [dict get $f steady_glitch_0_31_mv] 0 5] \
        [close_to [dict get $f steady_glitch_worst_mv] 500 10] \
        [close_to [dict get $f select_delay_worst_ps] 306.9 5]
} -result {0 0 0 1 1 1 1 1 1}

test decode-swing-coarse-wrap {the same swings the other way round} -body {
    set f [run_stub coarse_wrap]
    list [dict get $f errors] \
        [close_to [dict get $f steady_glitch_15_16_mv] 300 10] \
        [close_to [dict get $f steady_glitch_31_0_mv] 500 10] \
        [close_to [dict get $f steady_glitch_worst_mv] 500 10]
} -result {0 1 1 1}

# ---- inputs that must fail -----------------------------------------------------------
test decode-no-strobe {a strobe that never rises: an error and no swing} -body {
    set f [run_stub no_strobe]
    list [expr {[dict get $f errors] > 0}] [dict exists $f steady_glitch_worst_mv]
} -result {1 0}

test decode-short-run {a run that ends before the steps down: an error and no swing} -body {
    set f [run_stub coarse_up 200n]
    list [expr {[dict get $f errors] > 0}] [dict exists $f steady_glitch_worst_mv]
} -result {1 0}
