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

# ---- start placement -------------------------------------------------------------------
# A divider that came up with Phi0 at 1.375 ns, and a reference path of 85 ps.
set phi0_start [train 1.375e-9 4e-9 4]
set start_latency 85e-12
set start_offset [expr {21 * 125e-12 + 125e-12}]

proc placed_reference {delay latency count} {
    train [expr {$delay + $latency}] 4e-9 $count
}

test latency-known {PFD edges 85 ps after the source read 85 ps} -body {
    set edges [train [expr {30e-12 + 85e-12}] 4e-9 5]
    close_to [measure::latency $edges 30e-12 4e-9] 85e-12 1e-16
} -result 1

test latency-missing {no reference edge fails} -body {
    measure::latency {} 30e-12 4e-9
} -returnCodes error -match glob -result {*no reference edge*}

test start-delay-known {code 21 one LSB late behind a Phi0 edge at 13.375 ns} -body {
    set delay [measure::start_delay $phi0_start $start_offset $start_latency 4e-9 250e6 250e6]
    close_to $delay 40e-12 1e-16
} -result 1

test start-one-lsb-late {the placed reference reads one LSB late} -body {
    set delay [measure::start_delay $phi0_start $start_offset $start_latency 4e-9 250e6 250e6]
    set reference [placed_reference $delay $start_latency 8]
    set phi0 [train 1.375e-9 4e-9 8]
    close_to [measure::start_error $reference $phi0 14e-9 4e-9 [expr {21 * 125e-12}] 125e-12] 1.0 1e-6
} -result 1

test start-one-lsb-early {a reference placed one LSB early reads -1} -body {
    set offset [expr {21 * 125e-12 - 125e-12}]
    set delay [measure::start_delay $phi0_start $offset $start_latency 4e-9 250e6 250e6]
    set reference [placed_reference $delay $start_latency 8]
    set phi0 [train 1.375e-9 4e-9 8]
    close_to [measure::start_error $reference $phi0 14e-9 4e-9 [expr {21 * 125e-12}] 125e-12] -1.0 1e-6
} -result 1

# The search run is 0.2 percent fast, so its Phi0 edges come early by that share
# of their time against the run that is started at 250 MHz.
test start-faster-run {a faster search run still places the reference one LSB late} -body {
    set run [train 0.0 [expr {4e-9 / 1.002}] 5]
    set delay [measure::start_delay $run $start_offset $start_latency 4e-9 [expr {1.002 * 250e6}] 250e6]
    set reference [placed_reference $delay $start_latency 8]
    set phi0 [train 0.0 4e-9 9]
    close_to [measure::start_error $reference $phi0 16e-9 4e-9 [expr {21 * 125e-12}] 125e-12] 1.0 0.01
} -result 1

test start-no-phi0 {no Phi0 edge fails} -body {
    measure::start_delay {} $start_offset $start_latency 4e-9 250e6 250e6
} -returnCodes error -match glob -result {*no Phi0 edge*}

test start-no-reference {no reference edge after enable fails} -body {
    measure::start_error [train 0.1e-9 4e-9 3] [train 1.375e-9 4e-9 8] 14e-9 4e-9 [expr {21 * 125e-12}] 125e-12
} -returnCodes error -match glob -result {*no reference edge*}

# ---- start between two runs ------------------------------------------------------------
# Phi0 every 4 ns from 1 ns in the first run and every 4.04 ns from 1.1 ns in
# the second, so the edge at index k lies 0.1 + 0.04 k ns apart.
set first_run [train 1e-9 4e-9 5]
set second_run [train 1.1e-9 4.04e-9 5]

test between-runs-known {a quarter of the way between the runs} -body {
    set edges [measure::between_runs $first_run $second_run 0.25 16e-9]
    list [llength $edges] [close_to [lindex $edges 0] 1.025e-9 1e-16] [close_to [lindex $edges 3] 13.055e-9 1e-16]
} -result {4 1 1}

test between-runs-both-orders {the runs swapped with the weight's complement agree} -body {
    set forward [measure::between_runs $first_run $second_run 0.25 16e-9]
    set backward [measure::between_runs $second_run $first_run 0.75 16e-9]
    expr {max(abs([lindex $forward end] - [lindex $backward end]), abs([lindex $forward 0] - [lindex $backward 0])) < 1e-18}
} -result 1

test between-runs-extrapolates {a weight past the second run extrapolates} -body {
    close_to [lindex [measure::between_runs $first_run $second_run 1.5 16e-9] 1] 5.21e-9 1e-16
} -result 1

test between-runs-lost-pairing {a run with an extra first edge fails} -body {
    measure::between_runs $first_run [concat 0.2e-9 $second_run] 0.5 16e-9
} -returnCodes error -match glob -result {*do not pair*}

test between-runs-too-few {one edge before the limit fails} -body {
    measure::between_runs $first_run $second_run 0.5 3e-9
} -returnCodes error -match glob -result {*1 paired Phi0 edges*}

test between-runs-garbled-weight {a weight that is not a number fails} -body {
    measure::between_runs $first_run $second_run half 16e-9
} -returnCodes error -match glob -result {*weight of 'half'*}

# ---- model agreement -----------------------------------------------------------------
# A one-LSB step decaying from +125 ps with 50 ns, settling at +40 ps, one point
# per reference edge.
proc decay {amplitude settled count {shift 0.0}} {
    set pairs {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * 4e-9 + $shift}]
        lappend pairs [list $time [expr {$settled + $amplitude * exp(-$time / 50e-9)}]]
    }
    return $pairs
}

test agreement-identical {identical trajectories agree to 0 percent} -body {
    set pairs [decay 85e-12 40e-12 100]
    close_to [measure::agreement $pairs $pairs 296e-9 396e-9] 0.0 1e-9
} -result 1

test agreement-half {a model at half the amplitude is 50 percent off} -body {
    set measured [decay 85e-12 40e-12 100]
    set modelled [decay 42.5e-12 10e-12 100]
    close_to [measure::agreement $measured $modelled 296e-9 396e-9] 50.0 0.5
} -result 1

test agreement-half-reversed {the measured trajectory at half the model's amplitude is 100 percent off} -body {
    set measured [decay 42.5e-12 40e-12 100]
    set modelled [decay 85e-12 10e-12 100]
    close_to [measure::agreement $measured $modelled 296e-9 396e-9] 100.0 1.0
} -result 1

test agreement-inverted {a model that moves the other way is 200 percent off} -body {
    set measured [decay 85e-12 40e-12 100]
    set modelled [decay -85e-12 40e-12 100]
    close_to [measure::agreement $measured $modelled 296e-9 396e-9] 200.0 1e-6
} -result 1

test agreement-interpolated {the same response on edges 2 ns later agrees within 0.2 percent} -body {
    set measured [decay 85e-12 40e-12 100]
    set modelled [concat [list [list -2e-9 [expr {40e-12 + 85e-12 * exp(2.0 / 50)}]]] [decay 85e-12 40e-12 100 2e-9]]
    expr {[measure::agreement $measured $modelled 296e-9 396e-9] < 0.2}
} -result 1

test agreement-empty-hold {no point in the hold window fails} -body {
    set pairs [decay 85e-12 40e-12 10]
    measure::agreement $pairs $pairs 296e-9 396e-9
} -returnCodes error -match glob -result {*hold window*}

test agreement-given-step {half the amplitude against a given 125 ps step is 34 percent off} -body {
    set measured [decay 85e-12 40e-12 100]
    set modelled [decay 42.5e-12 10e-12 100]
    close_to [measure::agreement $measured $modelled 296e-9 396e-9 125e-12] 34.0 0.5
} -result 1

test agreement-given-step-reversed {the same difference the other way round is 34 percent off} -body {
    set measured [decay 42.5e-12 10e-12 100]
    set modelled [decay 85e-12 40e-12 100]
    close_to [measure::agreement $measured $modelled 296e-9 396e-9 125e-12] 34.0 0.5
} -result 1

test agreement-zero-step {a step of zero fails} -body {
    set pairs [decay 85e-12 40e-12 100]
    measure::agreement $pairs $pairs 296e-9 396e-9 0
} -returnCodes error -match glob -result {*a step of*}

test agreement-garbled-step {a step that is not a number fails} -body {
    set pairs [decay 85e-12 40e-12 100]
    measure::agreement $pairs $pairs 296e-9 396e-9 125ps
} -returnCodes error -match glob -result {*a step of*}

test trajectory-read {a model response file reads in seconds} -body {
    set pairs [measure::read_trajectory [file join $cases response.csv]]
    list [llength $pairs] [close_to [lindex $pairs 1 0] 4e-9 1e-15] [close_to [lindex $pairs 1 1] 118.5e-12 1e-18]
} -result {3 1 1}

test trajectory-missing {a missing trajectory file fails} -body {
    measure::read_trajectory [file join $cases no_such_response.csv]
} -returnCodes error -match glob -result {*no trajectory file*}

test trajectory-garbled {a garbled line fails} -body {
    measure::read_trajectory [file join $cases response_garbled.csv]
} -returnCodes error -match glob -result {*not two numbers*}

# ---- phase step ----------------------------------------------------------------------
# Source rises every 4 ns from 0.5 ns, 85 ps of path to the PFD, and a 125 ps
# step at the source's rise 12 unless told otherwise.
proc stepped_edges {step_index {step 125e-12}} {
    set edges {}
    for {set index 0} {$index < 30} {incr index} {
        set extra [expr {$step_index ne "" && $index >= $step_index ? $step : 0.0}]
        lappend edges [expr {0.5e-9 + 85e-12 + $index * 4e-9 + $extra}]
    }
    return $edges
}
set step_source [expr {0.5e-9 + 12 * 4e-9 + 125e-12}]

test step-edge-found {the step reaches the PFD at rise 12} -body {
    lassign [measure::step_edge [stepped_edges 12] $step_source 85e-12 4e-9 125e-12] index time
    list $index [close_to $time [expr {$step_source + 85e-12}] 1e-16]
} -result {12 1}

test step-edge-early {a step one cycle early fails} -body {
    measure::step_edge [stepped_edges 11] $step_source 85e-12 4e-9 125e-12
} -returnCodes error -match glob -result {*reached the PFD at 44.710 ns, not at 48.710 ns*}

test step-edge-late {a step one cycle late fails} -body {
    measure::step_edge [stepped_edges 13] $step_source 85e-12 4e-9 125e-12
} -returnCodes error -match glob -result {*reached the PFD at 52.710 ns, not at 48.710 ns*}

test step-edge-none {a reference without a step fails} -body {
    measure::step_edge [stepped_edges ""] $step_source 85e-12 4e-9 125e-12
} -returnCodes error -match glob -result {*no reference interval*}

test step-edge-wrong-sign {a step earlier instead of later fails} -body {
    measure::step_edge [stepped_edges 12 -125e-12] $step_source 85e-12 4e-9 125e-12
} -returnCodes error -match glob -result {*no reference interval*}

test step-edge-zero {a step of zero fails} -body {
    measure::step_edge [stepped_edges 12] $step_source 85e-12 4e-9 0
} -returnCodes error -match glob -result {*a step of*}

# Offsets on a line, 10 ps at 16 ns, one edge every 4 ns, the later edges off it.
proc line_pairs {slope} {
    set pairs {}
    foreach time {0 4e-9 8e-9 12e-9 16e-9} {
        lappend pairs [list $time [expr {10e-12 + $slope * ($time - 16e-9)}]]
    }
    lappend pairs {20e-9 90e-12} {24e-9 80e-12}
    return $pairs
}

test state-rising {a rising line gives its value at the last edge and its slope} -body {
    lassign [measure::state_before [line_pairs 1e-4] 18e-9 4] time offset slope
    list [close_to $time 16e-9 1e-18] [close_to $offset 10e-12 1e-18] [close_to $slope 1e-4 1e-12]
} -result {1 1 1}

test state-falling {a falling line gives a negative slope} -body {
    lassign [measure::state_before [line_pairs -2e-4] 18e-9 4] time offset slope
    list [close_to $offset 10e-12 1e-18] [close_to $slope -2e-4 1e-12]
} -result {1 1}

# Phi0 every 4 ns less 0.01 percent, the oscillator that fast, against a
# reference every 4 ns: the offset grows 0.4 ps a cycle.
test state-fast-oscillator {a fast oscillator gives a positive slope} -body {
    set phi0 [train 0.0 [expr {4e-9 / 1.0001}] 20]
    set reference [train 2.625e-9 4e-9 20]
    set pairs [measure::offsets $reference $phi0 0 80e-9]
    lassign [measure::state_before $pairs 60e-9 4] time offset slope
    close_to $slope 1e-4 1e-7
} -result 1

test state-too-few {fewer edges before the step than asked for fails} -body {
    measure::state_before [line_pairs 1e-4] 6e-9 4
} -returnCodes error -match glob -result {*2 reference edges before*need 4*}

test state-one-point {a line through one point fails} -body {
    measure::state_before [line_pairs 1e-4] 18e-9 1
} -returnCodes error -match glob -result {*two or more points*}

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

test table-nan {a sample of nan fails} -body {
    measure::read_table [file join $cases nan_sample.dat] {a b}
} -returnCodes error -match glob -result {*not a number*}

test table-short-line {a cut line fails} -body {
    measure::read_table [file join $cases short_line.dat] {a b}
} -returnCodes error -match glob -result {*fields*}

test table-backwards {time running backwards fails} -body {
    measure::read_table [file join $cases backwards.dat] {a b}
} -returnCodes error -match glob -result {*backwards*}
