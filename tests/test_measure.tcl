# ------------------------------------------------------------------------------
# test_measure.tcl       known answers for the lock measurements
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# ---- synthetic clocks -------------------------------------------------------------
# Trapezoid clock sampled every step, rising at each time in rises, 40 ps edges,
# high for width.
proc clock_wave {rises width stop {step 5e-12} {swing 1.8}} {
    set times {}
    set values {}
    set edge 40e-12
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set value 0.0
        foreach rise $rises {
            set local [expr {$time - $rise}]
            if {$local < 0 || $local > $width + $edge} continue
            if {$local < $edge} {
                set value [expr {$swing * $local / $edge}]
            } elseif {$local < $width} {
                set value $swing
            } else {
                set value [expr {$swing * (1.0 - ($local - $width) / $edge)}]
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc train {first period count {jitter {}}} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        set extra [expr {[llength $jitter] ? [lindex $jitter [expr {$index % [llength $jitter]}]] : 0.0}]
        lappend edges [expr {$first + $index * $period + $extra}]
    }
    return $edges
}

# ---- edges ---------------------------------------------------------------------------
test edges-rising-only {rising crossings at mid-swing, falling ones ignored} -body {
    lassign [clock_wave {1.0e-9 5.0e-9 9.0e-9} 2e-9 12e-9] times values
    set edges [measure::rising_edges $times $values 0.9]
    list [llength $edges] \
        [close_to [lindex $edges 0] 1.020e-9 0.1e-12] \
        [close_to [lindex $edges 2] 9.020e-9 0.1e-12]
} -result {3 1 1}

test edges-one-per-slow-edge {a ripple on the top does not count again} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1.0 0.85 1.0 1.8 0.0 1.8}
    measure::rising_edges $times $values 0.9
} -result {0.9 5.5}

test edges-length-mismatch {times and values of unequal length fail} -body {
    measure::rising_edges {0 1 2} {0 1} 0.9
} -returnCodes error -match glob -result {*differ in length*}

# ---- offsets and wander --------------------------------------------------------------
test wander-known {peak-to-peak of a 10 ps sawtooth on 2.625 ns} -body {
    set phi0 [train 0.0 4e-9 100]
    set reference [train 2.625e-9 4e-9 100 {0 2.5e-12 5e-12 7.5e-12 10e-12}]
    set pairs [measure::offsets $reference $phi0 300e-9 400e-9]
    list [llength $pairs] [close_to [measure::wander $pairs] 10e-12 1e-15]
} -result {25 1}

test wander-peak-first {the largest offset first} -body {
    close_to [measure::wander {{0 3e-9} {1 2e-9} {2 2.5e-9}}] 1e-9 1e-18
} -result 1

test wander-peak-last {the largest offset last} -body {
    close_to [measure::wander {{0 2e-9} {1 2.5e-9} {2 3e-9}}] 1e-9 1e-18
} -result 1

test wander-too-few {one edge in the window fails} -body {
    measure::wander {{0 2e-9}}
} -returnCodes error -match glob -result {*need two or more*}

test offsets-sign {reference after Phi0 gives a positive offset} -body {
    set pairs [measure::offsets {2.6e-9 6.6e-9} {0.0 4e-9 8e-9} 0 10e-9]
    lmap pair $pairs {expr {round([lindex $pair 1] * 1e12)}}
} -result {2600 2600}

# ---- position ------------------------------------------------------------------------
set phi0 [train 0.0 4e-9 30]
set phi180 [train 2e-9 4e-9 30]

test position-code21-late {half an LSB late at code 21 reads +0.5} -body {
    set reference [train [expr {21 * 125e-12 + 62.5e-12}] 4e-9 30]
    set error [measure::position_error $reference $reference $phi0 $phi180 21 0 120e-9]
    close_to $error 0.5 1e-6
} -result 1

test position-code5-early {one LSB early at code 5 reads -1} -body {
    set reference [train [expr {5 * 125e-12 - 125e-12}] 4e-9 30]
    set error [measure::position_error $reference $reference $phi0 $phi180 5 0 120e-9]
    close_to $error -1.0 1e-6
} -result 1

test position-latency-cancels {equal latency on the Q side cancels} -body {
    set reference [train [expr {21 * 125e-12}] 4e-9 30]
    set reference_q [train [expr {21 * 125e-12 + 30e-12}] 4e-9 30]
    set phi180_late [train 2.030e-9 4e-9 30]
    set error [measure::position_error $reference $reference_q $phi0 $phi180_late 21 0 120e-9]
    close_to $error 0.0 1e-6
} -result 1

test position-wraps {code 31 with the reference just past Phi0 reads +1.5} -body {
    set reference [train [expr {62.5e-12}] 4e-9 30]
    set error [measure::position_error $reference $reference $phi0 $phi180 31 0 120e-9]
    close_to $error 1.5 1e-6
} -result 1

test position-missing-phi180 {two Phi0 edges in a row fail} -body {
    set reference [train [expr {5 * 125e-12}] 4e-9 30]
    measure::position_error $reference $reference $phi0 {} 5 0 120e-9
} -returnCodes error -match glob -result {*two Phi0 edges in a row*}

# ---- frequency and average -----------------------------------------------------------
test frequency-known {edges every 4 ns read 250 MHz} -body {
    close_to [measure::frequency [train 1e-9 4e-9 50] 0 1e-6] 250e6 1e-3
} -result 1

test average-ramp {a ramp from 0 to 2 averages 1} -body {
    close_to [measure::average {0 1 2 3 4} {0 0.5 1 1.5 2} 0 4] 1.0 1e-12
} -result 1

test average-window-missing {a window past the data fails} -body {
    measure::average {0 1 2} {0 1 2} 10 20
} -returnCodes error -match glob -result {*window*}

# ---- waveform files ------------------------------------------------------------------
test table-read {two vectors read by name} -body {
    set table [measure::read_table [file join $cases two_columns.dat] {a b}]
    list [lindex [dict get $table time] 2] [lindex [dict get $table b] 1]
} -result {2.000000e-11 1.700000e+00}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat] {a b}
} -returnCodes error -match glob -result {*no waveform file*}

test table-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases garbled.dat] {a b}
} -returnCodes error -match glob -result {*not a number*}

test table-short-line {a cut line fails} -body {
    measure::read_table [file join $cases short_line.dat] {a b}
} -returnCodes error -match glob -result {*fields*}

test table-backwards {time running backwards fails} -body {
    measure::read_table [file join $cases backwards.dat] {a b}
} -returnCodes error -match glob -result {*backwards*}
