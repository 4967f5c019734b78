# ------------------------------------------------------------------------------
# test_pumpmeasure.tcl   known answers for the pump bench measurements
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pumpmeasure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Samples of an expression of t at uneven steps over [0, stop].
proc sampled {expression stop} {
    set times {}
    set values {}
    set step 0
    for {set time 0.0} {$time < $stop} {set time [expr {$time + (7 + 5 * ($step % 3)) * 1e-12}]} {
        lappend times $time
        lappend values [expr [string map [list t $time] $expression]]
        incr step
    }
    lappend times $stop
    lappend values [expr [string map [list t $stop] $expression]]
    return [list $times $values]
}

# ---- charge ----------------------------------------------------------------------
# ---- selects: decode's map, as its netlist gave it in a DC run at every code ---
proc selects {code} {
    join [lmap cell {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {pumpmeasure::select $code $cell}] ""
}
test pump-select-codes {codes 0, 1, 5, 15, 16, 17, 21 and 31 as decode gives them} -body {
    lmap code {0 1 5 15 16 17 21 31} {selects $code}
} -result {0000000000000000 1000000000000000 1111100000000000 1111111111111110 1111111111111111 0111111111111111 0000011111111111 0000000000000001}

test pump-select-bad-code {a code outside 0 to 31 fails} -body {
    pumpmeasure::select 32 0
} -returnCodes error -match glob -result {*not 0 to 31*}

test pump-charge-pulse {1 mA for 1 ns and two 10 ps edges is 1.01 pC} -body {
    set times  {0 1e-9 1.01e-9 2.01e-9 2.02e-9 6e-9}
    set values {0 0    1e-3    1e-3    0       0}
    near [pumpmeasure::charge $times $values 0.5e-9 4.5e-9] 1.01e-12 1e-18
} -result 1

test pump-charge-cut-edge {a window end inside an edge takes its share} -body {
    set times  {0 1e-9 2e-9}
    set values {0 2e-3 2e-3}
    near [pumpmeasure::charge $times $values 0.5e-9 2e-9] 2.75e-12 1e-18
} -result 1

test pump-charge-not-covered {a window past the waveform fails} -body {
    pumpmeasure::charge {0 1e-9 2e-9} {0 1e-3 1e-3} 0.5e-9 3e-9
} -returnCodes error -match glob -result {*does not cover*}

# ---- charge after a step -------------------------------------------------------------
# Pulses of 1 mA for 1 ns with 10 ps edges, one in each 4 ns cycle from 1 ns on.
proc pulses {heights} {
    set times {0}
    set values {0}
    set cycle 0
    foreach height $heights {
        set rise [expr {$cycle * 4e-9 + 1e-9}]
        lappend times $rise [expr {$rise + 10e-12}] [expr {$rise + 1.01e-9}] [expr {$rise + 1.02e-9}]
        lappend values 0 [expr {$height * 1e-3}] [expr {$height * 1e-3}] 0
        incr cycle
    }
    lappend times [expr {$cycle * 4e-9}]
    lappend values 0
    return [list $times $values]
}

test pump-step-charge-first {half a pulse more in the first of four cycles is 0.505 pC} -body {
    lassign [pulses {1.5 1 1 1}] times values
    near [pumpmeasure::step_charge $times $values 0 4 4e-9] 0.505e-12 1e-18
} -result 1

test pump-step-charge-second {the same extra in the second cycle} -body {
    lassign [pulses {1 1.5 1 1}] times values
    near [pumpmeasure::step_charge $times $values 0 4 4e-9] 0.505e-12 1e-18
} -result 1

test pump-step-charge-missing-pulse {a cycle without its pulse is one pulse short} -body {
    lassign [pulses {0 1 1 1}] times values
    near [pumpmeasure::step_charge $times $values 0 4 4e-9] -1.01e-12 1e-18
} -result 1

test pump-step-charge-steady-last {the last cycle sets the steady charge} -body {
    lassign [pulses {1 1 1 2}] times values
    near [pumpmeasure::step_charge $times $values 0 4 4e-9] -3.03e-12 1e-18
} -result 1

test pump-step-charge-past-run {cycles past the waveform fail} -body {
    lassign [pulses {1 1 1}] times values
    pumpmeasure::step_charge $times $values 0 4 4e-9
} -returnCodes error -match glob -result {*does not cover*}

test pump-step-charge-one-cycle {one cycle has no steady cycle to compare with} -body {
    lassign [pulses {1 1}] times values
    pumpmeasure::step_charge $times $values 0 1 4e-9
} -returnCodes error -match glob -result {*need two or more*}

# ---- Fourier component -------------------------------------------------------------
# 3 mV at 250 MHz on 0.65 V, with a 2 mV drift over the cycle and 1 mV at
# 500 MHz. Only the 3 mV may come out.
set pi [expr {acos(-1)}]
set wave "0.65 + 3e-3 * sin(2 * $pi * 250e6 * t + 0.7) + 2e-3 * t / 4e-9 + 1e-3 * cos(2 * $pi * 500e6 * t)"

test pump-fourier-sine-ramp {a known sine on a ramp} -body {
    lassign [sampled $wave 8e-9] times values
    set amplitude [pumpmeasure::fourier $times $values 2e-9 6e-9 250e6]
    near $amplitude 3e-3 3e-6
} -result 1

test pump-fourier-second-harmonic {the 500 MHz part at 500 MHz} -body {
    lassign [sampled $wave 8e-9] times values
    near [pumpmeasure::fourier $times $values 2e-9 6e-9 500e6] 1e-3 2e-6
} -result 1

test pump-fourier-ramp-alone {a drift alone has no component} -body {
    lassign [sampled "0.9 + 5e-3 * t / 4e-9" 8e-9] times values
    expr {[pumpmeasure::fourier $times $values 1e-9 5e-9 250e6] < 1e-9}
} -result 1

test pump-fourier-part-cycle {a window of 1.5 cycles fails} -body {
    lassign [sampled $wave 8e-9] times values
    pumpmeasure::fourier $times $values 0 6e-9 250e6
} -returnCodes error -match glob -result {*not a whole number*}

test pump-fourier-missing {a window outside the run fails} -body {
    lassign [sampled $wave 8e-9] times values
    pumpmeasure::fourier $times $values 6e-9 10e-9 250e6
} -returnCodes error -match glob -result {*does not cover*}

# ---- offsets ----------------------------------------------------------------------------
test pump-slope-known {10 fC in place and -140 fC one LSB late give 150 fC} -body {
    near [pumpmeasure::charge_per_lsb 10e-15 -140e-15 1] 150e-15 1e-21
} -result 1

test pump-slope-early {an early reference, 2 LSB, gives the same slope} -body {
    near [pumpmeasure::charge_per_lsb 10e-15 310e-15 -2] 150e-15 1e-21
} -result 1

test pump-slope-sign {a charge that rises with a late reference fails} -body {
    pumpmeasure::charge_per_lsb -140e-15 10e-15 1
} -returnCodes error -match glob -result {*rose*}

test pump-slope-no-shift {a reference that did not move fails} -body {
    pumpmeasure::charge_per_lsb 10e-15 -140e-15 0.01
} -returnCodes error -match glob -result {*too small*}

test pump-offset-sign {net UP charge moves the lock later} -body {
    list [near [pumpmeasure::offset 0.0 15e-15 150e-15] 0.1 1e-12] \
        [near [pumpmeasure::offset 0.05 -15e-15 150e-15] -0.05 1e-12]
} -result {1 1}

# ---- INL ---------------------------------------------------------------------------------
# A triangle of -0.45 LSB at codes 15 and 16 on an offset of 0.1 LSB and a
# gain error of 0.02 LSB a code, which the end-point fit removes.
proc triangle {code} { expr {-0.45 * min($code, 31 - $code) / 15.0} }

test pump-inl-triangle {the triangle comes back, line removed} -body {
    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        lappend offsets [expr {0.1 + 0.02 * $code + [triangle $code]}]
    }
    set inl [pumpmeasure::endpoint_inl $offsets]
    set largest 0.0
    for {set code 0} {$code < 32} {incr code} {
        set largest [expr {max($largest, abs([lindex $inl $code] - [triangle $code]))}]
    }
    list [expr {$largest < 1e-12}] [near [lindex $inl 15] -0.45 1e-12] [near [lindex $inl 16] -0.45 1e-12]
} -result {1 1 1}

test pump-inl-short {two offsets fail} -body {
    pumpmeasure::endpoint_inl {0.1 0.2}
} -returnCodes error -match glob -result {*need three or more*}

test pump-inl-garbled {an offset that is not a number fails} -body {
    pumpmeasure::endpoint_inl {0.1 0.2 abc 0.3}
} -returnCodes error -match glob -result {*offset of code 2*}

# ---- worst case --------------------------------------------------------------------------
test pump-worst-magnitude-first {the larger magnitude first, with its sign} -body {
    pumpmeasure::worst {c05 -0.5 c21 0.3} 1
} -result {c05 -0.5}

test pump-worst-magnitude-last {the larger magnitude last} -body {
    pumpmeasure::worst {c21 0.3 c05 -0.5} 1
} -result {c05 -0.5}

test pump-worst-window-end {the worse window end in either order} -body {
    list [pumpmeasure::worst {cp065 0.21 cp105 0.34} 1] [pumpmeasure::worst {cp105 0.34 cp065 0.21} 1]
} -result {{cp105 0.34} {cp105 0.34}}

test pump-worst-spur {the least negative spur in either order} -body {
    list [pumpmeasure::worst {c08 -41.5 c24 -47.0}] [pumpmeasure::worst {c24 -47.0 c08 -41.5}]
} -result {{c08 -41.5} {c08 -41.5}}

test pump-worst-empty {nothing to pick fails} -body {
    pumpmeasure::worst {}
} -returnCodes error -match glob -result {*nothing*}

test pump-worst-nan {a nan value fails} -body {
    pumpmeasure::worst {c01 0.1 c02 nan} 1
} -returnCodes error -match glob -result {*not a number*}

# ---- spur --------------------------------------------------------------------------------
test pump-spur-known {0.1 mV at 120 MHz/V is -92.4 dBc} -body {
    near [pumpmeasure::spur_dbc 120e6 1e-4 250e6] -92.396 0.001
} -result 1

test pump-spur-zero {no ripple fails} -body {
    pumpmeasure::spur_dbc 120e6 0 250e6
} -returnCodes error -match glob -result {*not positive*}
