# ------------------------------------------------------------------------------
# test_parameters.tcl    known answers for the model bench measurements
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches parameters.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_log {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ---- synthetic waveforms -------------------------------------------------------------
# Sine of the given frequency and amplitude sampled every step.
proc sine_wave {frequency stop {amplitude 0.6} {step 5e-12} {phase 0.0}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

# Trapezoid logic wave, high from each rise for width, 40 ps edges.
proc logic_wave {times pulses {swing 1.8}} {
    set values {}
    foreach time $times {
        set value 0.0
        foreach pulse $pulses {
            lassign $pulse rise width
            set local [expr {$time - $rise + 20e-12}]
            if {$local < 0 || $local > $width + 40e-12} continue
            if {$local < 40e-12} {
                set value [expr {$swing * $local / 40e-12}]
            } elseif {$local < $width} {
                set value $swing
            } else {
                set value [expr {$swing * (1.0 - ($local - $width) / 40e-12)}]
            }
        }
        lappend values $value
    }
    return $values
}

proc sample_times {stop step} {
    set times {}
    for {set index 0} {$index * $step <= $stop} {incr index} { lappend times [expr {$index * $step}] }
    return $times
}

# ---- frequency ------------------------------------------------------------------------------
test frequency-known {2.0 GHz sine over 3 ns} -body {
    lassign [sine_wave 2.0e9 4e-9] times values
    set rising [parameters::crossings $times $values]
    near [parameters::frequency $rising 1e-9 4e-9] 2.0e9 2e4
} -result 1

test frequency-both-directions {both crossings come at twice the rate} -body {
    lassign [sine_wave 2.0e9 4e-9] times values
    expr {[llength [parameters::crossings $times $values 1]] - 2 * [llength [parameters::crossings $times $values]]}
} -match regexp -result {^-?[01]$}

test frequency-inverted {an inverted tank gives the same frequency} -body {
    lassign [sine_wave 2.0e9 4e-9] times values
    set inverted [lmap value $values {expr {-$value}}]
    near [parameters::frequency [parameters::crossings $times $inverted] 1e-9 4e-9] 2.0e9 2e4
} -result 1

test frequency-too-few {a window with three cycles fails} -body {
    lassign [sine_wave 2.0e9 4e-9] times values
    parameters::frequency [parameters::crossings $times $values] 1e-9 2.2e-9
} -returnCodes error -match glob -result {*need four or more*}

test crossings-uneven {times and values of different lengths fail} -body {
    parameters::crossings {0 1 2} {-1 1}
} -returnCodes error -match glob -result {*differ in length*}

# ---- supply pushing ----------------------------------------------------------------------------
# vd0 and vd1 on the low and high supply; vd2 runs with vd0 until 12 ns and
# at its own frequency after, phase-continuous.
proc pushing_table {low_hz high_hz fast_hz} {
    lassign [sine_wave $low_hz 22e-9] times low
    lassign [sine_wave $high_hz 22e-9] times high
    set pi [expr {acos(-1)}]
    set ramped {}
    foreach time $times {
        if {$time < 12e-9} {
            set phase [expr {2 * $pi * $low_hz * $time}]
        } else {
            set phase [expr {2 * $pi * ($low_hz * 12e-9 + $fast_hz * ($time - 12e-9))}]
        }
        lappend ramped [expr {0.6 * sin($phase)}]
    }
    return [dict create time $times vd0 $low vd1 $high vd2 $ramped]
}

proc pushing {table {supplies {1.71 1.89}} {static {12e-9 22e-9}}} {
    parameters::pushing_figures $table $supplies $static {13.5e-9 17.5e-9}
}

test pushing-known {-70 MHz/V static from 2.0063 and 1.9937 GHz at 1.71 and 1.89 V, -105 fast} -body {
    set result [pushing [pushing_table 2.0063e9 1.9937e9 1.9874e9]]
    list [near [dict get $result pushing_hz_per_v] -70e6 0.1e6] [near [dict get $result fast_hz_per_v] -105e6 0.3e6]
} -result {1 1}

test pushing-swapped {the frequencies the other way round give +70 and +105 MHz/V} -body {
    set result [pushing [pushing_table 1.9937e9 2.0063e9 2.0126e9]]
    list [near [dict get $result pushing_hz_per_v] 70e6 0.1e6] [near [dict get $result fast_hz_per_v] 105e6 0.3e6]
} -result {1 1}

test pushing-missing {a run without the ramped oscillator fails} -body {
    pushing [dict remove [pushing_table 2.0063e9 1.9937e9 1.9874e9] vd2]
} -returnCodes error -match glob -result {*has no vd2*}

test pushing-same-supply {two equal supplies fail} -body {
    pushing [pushing_table 2.0063e9 1.9937e9 1.9874e9] {1.8 1.8}
} -returnCodes error -match glob -result {*two different supplies*}

test pushing-short {a run that ends before the window fails} -body {
    pushing [pushing_table 2.0063e9 1.9937e9 1.9874e9] {1.71 1.89} {21.9e-9 30e-9}
} -returnCodes error -match glob -result {*need four or more*}

test pushing-garbled {a column shorter than the time axis fails} -body {
    set table [pushing_table 2.0063e9 1.9937e9 1.9874e9]
    dict set table vd1 [lrange [dict get $table vd1] 0 end-1]
    pushing $table
} -returnCodes error -match glob -result {*differ in length*}

# ---- vctrl node capacitance ---------------------------------------------------------------------
# A 20 mV step at 12 ns charges the node with a smooth current pulse of
# 100 ps time constant, under a ripple at twice the tank frequency and a
# small leakage.
proc step_table {capacitance {sign -1}} {
    lassign [sine_wave 2.0e9 22e-9 0.6 5e-12] times values
    set pi [expr {acos(-1)}]
    set currents {}
    foreach time $times {
        set current [expr {2e-6 * sin(4 * $pi * 2.0e9 * $time) + 1e-8}]
        if {$time > 12e-9} {
            set local [expr {($time - 12e-9) / 100e-12}]
            set current [expr {$current + $sign * $capacitance * 0.02 / 100e-12 * $local * exp(-$local)}]
        }
        lappend currents $current
    }
    return [dict create time $times vd $values itune $currents]
}

test capacitance-known {1.8 pF from the step charge} -body {
    near [parameters::step_capacitance [step_table 1.8e-12] 12e-9 0.02 16] 1.8e-12 0.02e-12
} -result 1

test capacitance-half {a node of half the charge reads half} -body {
    near [parameters::step_capacitance [step_table 0.9e-12] 12e-9 0.02 16] 0.9e-12 0.02e-12
} -result 1

test capacitance-sign {charge of the wrong sign fails} -body {
    parameters::step_capacitance [step_table 1.8e-12 1] 12e-9 0.02 16
} -returnCodes error -match glob -result {*wrong sign*}

test capacitance-short {a run that ends at the step fails} -body {
    set table [step_table 1.8e-12]
    set times {}
    set values {}
    set currents {}
    foreach time [dict get $table time] value [dict get $table vd] current [dict get $table itune] {
        if {$time > 13e-9} break
        lappend times $time
        lappend values $value
        lappend currents $current
    }
    parameters::step_capacitance [dict create time $times vd $values itune $currents] 12e-9 0.02 16
} -returnCodes error -match glob -result {*too few*}

# ---- impulse sensitivity ---------------------------------------------------------------------------
# Crossings every 250 ps; each kick moves every later crossing by its shift.
proc kicked_edges {kicks} {
    set edges {}
    set rising {}
    for {set index 0} {$index < 160} {incr index} {
        set edge [expr {$index * 250e-12}]
        foreach kick $kicks {
            lassign $kick time shift
            if {$edge > $time} { set edge [expr {$edge + $shift}] }
        }
        lappend edges $edge
        if {$index % 2 == 0} { lappend rising $edge }
    }
    return [list $edges $rising]
}

test kicks-known {a delay and an advance, with their phases} -body {
    set kicks {{10.05e-9 0.5e-12} {20.30e-9 -0.3e-12}}
    lassign [kicked_edges $kicks] edges rising
    set result [parameters::kick_shifts $edges $rising {10.05e-9 20.30e-9} 4e-9]
    lassign $result first second
    list [near [lindex $first 0] 0.1 1e-6] [near [lindex $first 1] 0.5e-12 1e-16] \
        [near [lindex $second 0] 0.6 2e-3] [near [lindex $second 1] -0.3e-12 1e-16]
} -result {1 1 1 1}

test kicks-order {kicks come back sorted by phase, whatever their order in time} -body {
    set kicks {{10.30e-9 -0.3e-12} {20.05e-9 0.5e-12}}
    lassign [kicked_edges $kicks] edges rising
    set result [parameters::kick_shifts $edges $rising {10.30e-9 20.05e-9} 4e-9]
    list [near [lindex $result 0 1] 0.5e-12 1e-16] [near [lindex $result 1 1] -0.3e-12 1e-16]
} -result {1 1}

test kicks-no-edges {a kick past the last crossing fails} -body {
    lassign [kicked_edges {}] edges rising
    parameters::kick_shifts $edges $rising {39e-9} 4e-9
} -returnCodes error -match glob -result {*too few tank crossings*}

test periodic-known {linear between points and across the cycle's end} -body {
    set phases {0.0 0.25 0.5 0.75}
    set values {0.0 1.0 0.0 -1.0}
    list [parameters::periodic $phases $values 0.125] [parameters::periodic $phases $values 0.9] \
        [parameters::periodic $phases $values 1.125]
} -result {0.5 -0.3999999999999999 0.5}

test periodic-short {one point is no table} -body {
    parameters::periodic {0.0} {1.0} 0.5
} -returnCodes error -match glob -result {*two or more*}

# ---- phase noise ----------------------------------------------------------------------------------
test phase-noise-white {white phase-rate noise of 100 (rad/s)^2/Hz at 1 MHz} -body {
    set result [parameters::phase_noise {50.0 150.0} {1e3 1e8} {0.0 0.0} 1e9 {1e6}]
    near [lindex $result 0] [expr {10 * log10(100.0 / (2 * (2 * acos(-1) * 1e6) ** 2))}] 0.01
} -result 1

test phase-noise-tail {1 nA/sqrt(Hz) of tail noise at 1 GHz/A, 6 dB for twice the gain} -body {
    set single [lindex [parameters::phase_noise {0.0} {1e3 1e8} {1e-9 1e-9} 1e9 {1e5}] 0]
    set double [lindex [parameters::phase_noise {0.0} {1e3 1e8} {1e-9 1e-9} 2e9 {1e5}] 0]
    list [near $single [expr {10 * log10(1e18 * 1e-18 / (2 * 1e10))}] 0.01] [near [expr {$double - $single}] 6.02 0.01]
} -result {1 1}

test phase-noise-negative {a negative density fails} -body {
    parameters::phase_noise {-1.0} {1e3 1e8} {1e-9 1e-9} 1e9 {1e6}
} -returnCodes error -match glob -result {*not a positive number*}

test phase-noise-empty {no bias points fails} -body {
    parameters::phase_noise {} {1e3 1e8} {1e-9 1e-9} 1e9 {1e6}
} -returnCodes error -match glob -result {*no bias points*}

test log-interpolate-known {a 1/f density halfway in a decade} -body {
    near [parameters::log_interpolate {1e3 1e4} {1e-8 1e-9} [expr {sqrt(10) * 1e3}]] [expr {1e-8 / sqrt(10)}] 1e-12
} -result 1

test log-interpolate-outside {a frequency outside the run fails} -body {
    parameters::log_interpolate {1e3 1e4} {1e-8 1e-9} 2e4
} -returnCodes error -match glob -result {*outside the noise run*}

test duty-average-known {each state weighted by its share} -body {
    set spectra {sink {{1e3 1e4} {2e-11 2e-11}} source {{1e3 1e4} {1e-11 3e-11}}}
    set result [parameters::duty_average $spectra {sink 0.25 source 0.5}]
    list [dict get $result offsets] [lmap value [dict get $result a2_hz] {format %.3e $value}]
} -result {{1e3 1e4} {1.500e-22 5.500e-22}}

test duty-average-missing {a state with no spectrum fails} -body {
    parameters::duty_average {sink {{1e3} {1e-11}}} {sink 0.25 overlap 0.1}
} -returnCodes error -match glob -result {*no noise spectrum*}

test edge-jitter-known {100 fs from a rate of 1e-17 s over 1 ns} -body {
    set rate [parameters::variance_rate 2e-25 1e-4]
    list [format %.3e $rate] [format %.3e [parameters::edge_jitter $rate {0.4e-9 0.6e-9}]]
} -result {1.000e-17 1.000e-13}

test edge-jitter-delay {a negative path delay fails} -body {
    parameters::edge_jitter 1e-17 {0.4e-9 -0.1e-9}
} -returnCodes error -match glob -result {*path delay*}

# ---- lock point ---------------------------------------------------------------------------------------
proc curve {offset vctrl} {
    expr {1.9e9 + $offset + 1e8 * $vctrl + 2e7 * $vctrl ** 2}
}

test quadratic-slope {slope of a known quadratic} -body {
    set points {0.45 0.85 1.25}
    set frequencies [lmap vctrl $points {curve 0 $vctrl}]
    near [parameters::quadratic_slope $points $frequencies 0.85] 1.34e8 1e2
} -result 1

test quadratic-solve {the voltage of a known frequency} -body {
    set points {0.45 0.85 1.25}
    set frequencies [lmap vctrl $points {curve 0 $vctrl}]
    near [parameters::quadratic_solve $points $frequencies [curve 0 0.7] 0.45 1.25] 0.7 1e-9
} -result 1

test quadratic-unreached {a target outside the range fails} -body {
    parameters::quadratic_solve {0.45 0.85 1.25} {1.9e9 1.95e9 2.0e9} 2.1e9 0.45 1.25
} -returnCodes error -match glob -result {*is not reached*}

test lock-nearest {the band whose voltage is nearest the centre} -body {
    set points {0.45 0.85 1.25}
    set target [curve 0 0.80]
    set table [dict create 3 [lmap vctrl $points {curve [expr {[curve 0 0.80] - [curve 0 1.15]}] $vctrl}] \
                   4 [lmap vctrl $points {curve 0 $vctrl}]]
    lassign [parameters::lock_estimate $table $points $target 0.85] band vctrl
    list $band [near $vctrl 0.80 1e-6]
} -result {4 1}

test lock-nearest-swapped {the same with the bands' voltages exchanged} -body {
    set points {0.45 0.85 1.25}
    set target [curve 0 0.80]
    set table [dict create 3 [lmap vctrl $points {curve 0 $vctrl}] \
                   4 [lmap vctrl $points {curve [expr {[curve 0 0.80] - [curve 0 1.15]}] $vctrl}]]
    lassign [parameters::lock_estimate $table $points $target 0.85] band vctrl
    list $band [near $vctrl 0.80 1e-6]
} -result {3 1}

test lock-none {no band reaching the target fails} -body {
    parameters::lock_estimate {0 {1.8e9 1.85e9 1.9e9}} {0.45 0.85 1.25} 2.0e9 0.85
} -returnCodes error -match glob -result {*no band reaches*}

test lock-short-row {a band with too few frequencies fails} -body {
    parameters::lock_estimate {0 {1.9e9 2.1e9}} {0.45 0.85 1.25} 2.0e9 0.85
} -returnCodes error -match glob -result {*frequencies for 3 points*}

# ---- filter ------------------------------------------------------------------------------------------
test filter-known {R with the capacitor's series resistance, C1, C2, R3 and the vctrl load} -body {
    set values [parameters::figures [read_log filter_ac.log]]
    foreach name {cp_re cp_im r3_re r3_im c1_re c1_im vc_re vc_im} {
        dict set low $name [parameters::figure $values ${name}_low]
        dict set high $name [parameters::figure $values ${name}_high]
    }
    set filter [parameters::filter_values $low $high 1e6 1e8]
    list [near [dict get $filter r_ohm] 1800 0.5] [near [dict get $filter resistor_ohm] 1600 0.5] \
        [near [dict get $filter c1_f] 200e-12 0.2e-12] [near [dict get $filter c2_f] 3.5e-12 0.01e-12] \
        [near [dict get $filter r3_ohm] 5000 1] [near [dict get $filter c3_f] 30e-15 0.1e-15]
} -result {1 1 1 1 1 1}

test filter-sign {R3's current of the wrong sign fails} -body {
    set values [parameters::figures [read_log filter_ac.log]]
    foreach name {cp_re cp_im r3_re r3_im c1_re c1_im vc_re vc_im} {
        dict set low $name [parameters::figure $values ${name}_low]
        dict set high $name [parameters::figure $values ${name}_high]
    }
    dict set low r3_re [expr {-[dict get $low r3_re]}]
    parameters::filter_values $low $high 1e6 1e8
} -returnCodes error -match glob -result {*wrong sign*}

test filter-garbled {a garbled figure fails} -body {
    set values [parameters::figures [read_log filter_garbled.log]]
    parameters::figure $values c1_im_low
} -returnCodes error -match glob -result {*not a number*}

test figure-missing {a figure the run did not print fails} -body {
    parameters::figure [parameters::figures [read_log filter_ac.log]] cp_re_middle
} -returnCodes error -match glob -result {*printed no cp_re_middle*}

test figure-nan {nan is not a number} -body {
    parameters::figure [parameters::figures "value = nan\n"] value
} -returnCodes error -match glob -result {*not a number*}

# ---- pump and bias ---------------------------------------------------------------------------------
test bias-known {currents by icp_scale and the preset levels} -body {
    set run [parameters::bias_figures [parameters::figures [read_log bias_run.log]] {0 4 7} 8]
    list [format %.4e [dict get $run currents 4 up_a]] [format %.4e [dict get $run currents 4 dn_a]] \
        [format %.4e [dict get $run currents 7 up_a]] [dict get $run presets]
} -result {1.2024e-03 1.1976e-03 1.5631e-03 {0.550000 0.650000 0.750000 0.850000 0.950000 1.050000 1.150000 1.250000}}

test bias-sign {a DN current of the wrong sign fails} -body {
    parameters::bias_figures [parameters::figures [read_log bias_run_sign.log]] {4} 8
} -returnCodes error -match glob -result {*wrong sign at icp_scale 4*}

test bias-missing {a preset level the run did not print fails} -body {
    parameters::bias_figures [parameters::figures [read_log bias_run.log]] {4} 16
} -returnCodes error -match glob -result {*printed no vmid_8*}

# ---- netlist ports ---------------------------------------------------------------------------------
test ports-continued {ports on a continuation line} -setup {
    set parameters::netlist [file join $cases cells_ports.spice]
} -body {
    parameters::ports wide
} -result {a b c d e f vdd vss}

test instance-by-name {an instance line in port order} -setup {
    set parameters::netlist [file join $cases cells_ports.spice]
} -body {
    parameters::instance x1 narrow {out y in x vss 0 vdd vdd extra z} {extra}
} -result {x1 x y vdd 0 narrow}

test instance-unconnected {a port left out fails} -setup {
    set parameters::netlist [file join $cases cells_ports.spice]
} -body {
    parameters::instance x1 narrow {out y in x vss 0}
} -returnCodes error -match glob -result {*port vdd of narrow is not connected*}

test instance-unknown {a port the cell lacks fails} -setup {
    set parameters::netlist [file join $cases cells_ports.spice]
} -body {
    parameters::instance x1 narrow {out y in x vss 0 vdd vdd extra z}
} -returnCodes error -match glob -result {*has no port extra*}

test ports-missing-cell {a cell not in the netlist fails} -setup {
    set parameters::netlist [file join $cases cells_ports.spice]
} -body {
    parameters::ports pump
} -returnCodes error -match glob -result {*no subcircuit pump*}

# ---- detector and controller timing ------------------------------------------------------------------
# Reference at 0.3 ns (4 ns period), 2 GHz clock, div2 40 ps and Phi0 60 ps
# after their clock edges, UP 70 ps after the reference, DN 50 ps after Phi0.
proc detector_table {up_width down_width} {
    set times [sample_times 24e-9 2e-12]
    set pulses {}
    foreach {name first period width} {refsrc 0.3e-9 4e-9 2e-9 clksrc 0 0.5e-9 0.25e-9 div2q 0.04e-9 1e-9 0.5e-9
                                       phi0 0.1e-9 4e-9 2e-9} {
        set list {}
        for {set time $first} {$time < 24e-9} {set time [expr {$time + $period}]} { lappend list [list $time $width] }
        dict set pulses $name $list
    }
    # UP of Q short, DN of P long, and the reverse on the other pair
    foreach {name first width} [list upq 0.37e-9 $up_width dnp 0.15e-9 $down_width upp 0.37e-9 0.5e-9 dnq 0.15e-9 0.6e-9] {
        set list {}
        for {set time $first} {$time < 24e-9} {set time [expr {$time + 4e-9}]} { lappend list [list $time $width] }
        dict set pulses $name $list
    }
    set table [dict create time $times]
    dict for {name list} $pulses { dict set table $name [logic_wave $times $list] }
    return $table
}

test pfd-known {shortest pulse and both path delays} -body {
    set result [parameters::pfd_figures [detector_table 0.21e-9 0.30e-9] 1.8 8e-9]
    list [near [dict get $result min_pulse_s] 0.21e-9 2e-12] [near [dict get $result reference_delay_s] 0.07e-9 2e-12] \
        [near [dict get $result feedback_delay_s] [expr {0.04e-9 + 0.06e-9 + 0.05e-9}] 3e-12]
} -result {1 1 1}

test pfd-shorter-dn {the shortest pulse on DN instead} -body {
    set result [parameters::pfd_figures [detector_table 0.30e-9 0.21e-9] 1.8 8e-9]
    near [dict get $result min_pulse_s] 0.21e-9 2e-12
} -result 1

test pfd-no-pulses {a run that ends before the window fails} -body {
    parameters::pfd_figures [detector_table 0.21e-9 0.30e-9] 1.8 23e-9
} -returnCodes error -match glob -result {*PFD pulses*}

# Phi0 rises at 1.1 ns and Phi180 at 3.1 ns (4 ns period), coarse at 10.5 ns.
proc controller_table {enable_release coarse_release {drop 1}} {
    set times [sample_times 20e-9 5e-12]
    set phi0 {}
    set phi180 {}
    for {set time 1.1e-9} {$time < 20e-9} {set time [expr {$time + 4e-9}]} {
        lappend phi0 [list $time 2e-9]
        lappend phi180 [list [expr {$time + 2e-9}] 2e-9]
    }
    set first [expr {7.1e-9 + $enable_release}]
    set second [expr {13.1e-9 + $coarse_release}]
    set arm [expr {$drop ? [list [list $first [expr {10.6e-9 - $first}]] [list $second 1]] : [list [list $first 1]]}]
    dict create time $times phi0 [logic_wave $times $phi0] phi180 [logic_wave $times $phi180] \
        coarse [logic_wave $times {{10.5e-9 1}}] arm [logic_wave $times $arm]
}

test release-known {both releases and the later of them} -body {
    set result [parameters::release_figures [controller_table 1.3e-9 1.1e-9] 1.8]
    list [near [dict get $result enable_s] 1.3e-9 3e-12] [near [dict get $result coarse_s] 1.1e-9 3e-12] \
        [near [dict get $result release_s] 1.3e-9 3e-12]
} -result {1 1 1}

test release-later-coarse {the later release after the coarse change instead} -body {
    set result [parameters::release_figures [controller_table 1.1e-9 1.4e-9] 1.8]
    near [dict get $result release_s] 1.4e-9 3e-12
} -result 1

test release-no-drop {arm that stays high over the coarse change fails} -body {
    parameters::release_figures [controller_table 1.3e-9 1.1e-9 0] 1.8
} -returnCodes error -match glob -result {*did not fall*}


# ---- bench session ---------------------------------------------------------------------
set signoff_names {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}

proc with_signoff {values body} {
    set saved [array get ::env SIGNOFF_*]
    foreach name $::signoff_names { unset -nocomplain ::env($name) }
    foreach {name value} $values { set ::env($name) $value }
    set code [catch {uplevel 1 $body} result]
    foreach name $::signoff_names { unset -nocomplain ::env($name) }
    array set ::env $saved
    return -code $code $result
}

test session-signoff {sign-off's environment, the folder made absolute} -body {
    with_signoff {SIGNOFF_CORNER slow SIGNOFF_DIR run SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice
                  SIGNOFF_VDD 1.71 SIGNOFF_TEMP 100} {
        set session [parameters::session $root "" "" pump-slow]
    }
    list [dict get $session corner] [dict get $session folder] [dict get $session vdd] \
        [dict get $session temp] [dict get $session netlist]
} -result [list slow [file join [pwd] run] 1.71 100 n.spice]

test session-missing {a missing sign-off variable fails and is named} -body {
    with_signoff {SIGNOFF_CORNER tt SIGNOFF_DIR run SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice
                  SIGNOFF_VDD 1.8} {
        parameters::session $root "" "" pump-tt
    }
} -returnCodes error -match glob -result {SIGNOFF_TEMP is not set*}

# ---- netlist as sign-off simulates it -------------------------------------------------
set joined_root [file join [file dirname [info script]] cases joined]

proc joined_copy {name} {
    set copy [file join [tcltest::temporaryDirectory] $name]
    file delete -force $copy
    file copy $::joined_root $copy
    return $copy
}

test joined-netlist {a drawn cell comes from its extraction, every other from its schematic} -body {
    set target [file join [tcltest::temporaryDirectory] joined.spice]
    set drawn [parameters::joined_netlist $joined_root $target]
    set channel [open $target]
    set text [read $channel]
    close $channel
    list $drawn [regexp -all -line {^\.subckt} $text] [string match *rschematic* $text] \
        [string match *rextracted* $text] [string match *ralpha* $text] [string match *rgamma* $text]
} -cleanup {
    file delete -force $target
} -result {{beta build/layout/beta_merged.spice} 3 0 1 1 1}

test joined-missing {a drawn cell without its extracted netlist fails} -body {
    set copy [joined_copy joined-missing]
    file delete [file join $copy build layout beta_merged.spice]
    parameters::joined_netlist $copy [file join $copy out.spice]
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {*beta_merged.spice is missing*}

test joined-wrong-cell {an extracted netlist without the cell's subcircuit fails} -body {
    set copy [joined_copy joined-wrong]
    set channel [open [file join $copy build layout beta_merged.spice] w]
    puts $channel ".subckt other in out vdd vss\nr1 in out 1k\n.ends"
    close $channel
    parameters::joined_netlist $copy [file join $copy out.spice]
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {*holds no subcircuit beta*}

test joined-no-schematic {missing schematic netlists fail} -body {
    set copy [joined_copy joined-none]
    file delete [file join $copy build netlist cells.spice]
    parameters::joined_netlist $copy [file join $copy out.spice]
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {*cells.spice is missing*}

test session-unknown-corner {a corner that the limits do not hold fails} -body {
    set folder [file join [tcltest::temporaryDirectory] session-nokit]
    parameters::session $root nokit $folder pump-nokit
} -returnCodes error -match glob -result {*nokit*}

# ---- two-part tuning -------------------------------------------------------------------------
# Rising edges of an oscillator at f0 drifting by drift Hz/s, stepped by dv at
# step_time with the two-part response, up to stop.
proc tuning_edges {f0 drift step_time dv gain fast tau stop} {
    set edges {}
    set time 0.0
    set cycle 1
    while {1} {
        for {set iteration 0} {$iteration < 40} {incr iteration} {
            set phase [expr {$f0 * $time + 0.5 * $drift * $time * $time}]
            set frequency [expr {$f0 + $drift * $time}]
            if {$time > $step_time} {
                set local [expr {$time - $step_time}]
                set settled [expr {$local - $tau * (1.0 - exp(-$local / $tau))}]
                set phase [expr {$phase + $dv * $gain * ($fast * $local + (1.0 - $fast) * $settled)}]
                set frequency [expr {$frequency + $dv * $gain * ($fast + (1.0 - $fast) * (1.0 - exp(-$local / $tau)))}]
            }
            set change [expr {($phase - $cycle) / $frequency}]
            set time [expr {$time - $change}]
            if {abs($change) < 1e-17} break
        }
        if {$time > $stop} break
        lappend edges $time
        incr cycle
        set time [expr {$time + 1.0 / $frequency}]
    }
    return $edges
}

proc tuning_case {gain fast tau {dv 0.02} {stop 125e-9}} {
    set twin [tuning_edges 2.0e9 -3e12 15e-9 0.0 $gain $fast $tau $stop]
    set stepped [tuning_edges 2.0e9 -3e12 15e-9 $dv $gain $fast $tau $stop]
    list $stepped $twin
}

proc fit_matches {fit gain fast tau} {
    expr {[near [dict get $fit dc_hz_per_v] $gain [expr {0.003 * $gain}]]
          && [near [dict get $fit fast_fraction] $fast 0.003]
          && [near [dict get $fit slow_tau_s] $tau [expr {0.02 * $tau}]]}
}

test tuning-fit-known {120 MHz/V, 87 percent at once, 60 ns, under a drifting twin} -body {
    lassign [tuning_case 120e6 0.87 60e-9] stepped twin
    fit_matches [parameters::tuning_fit $stepped $twin 15e-9 0.02] 120e6 0.87 60e-9
} -result 1

test tuning-fit-long {a time constant of twice the run is still read} -body {
    lassign [tuning_case 110e6 0.90 220e-9] stepped twin
    fit_matches [parameters::tuning_fit $stepped $twin 15e-9 0.02] 110e6 0.90 220e-9
} -result 1

test tuning-fit-negative {a step down gives the same gain and parts} -body {
    lassign [tuning_case 120e6 0.80 40e-9 -0.02] stepped twin
    fit_matches [parameters::tuning_fit $stepped $twin 15e-9 -0.02] 120e6 0.80 40e-9
} -result 1

test tuning-fit-sign {the step's sign given wrongly fails} -body {
    lassign [tuning_case 120e6 0.87 60e-9] stepped twin
    parameters::tuning_fit $stepped $twin 15e-9 -0.02
} -returnCodes error -match glob -result {*no slow tuning part*}

test tuning-fit-swapped {the twin and the stepped edges exchanged fail} -body {
    lassign [tuning_case 120e6 0.87 60e-9] stepped twin
    parameters::tuning_fit $twin $stepped 15e-9 0.02
} -returnCodes error -match glob -result {*no slow tuning part*}

test tuning-fit-single {a step with no slow part fails} -body {
    lassign [tuning_case 120e6 1.0 60e-9] stepped twin
    parameters::tuning_fit $stepped $twin 15e-9 0.02
} -returnCodes error -match regexp -result {no slow tuning part|end of the search}

test tuning-fit-short {a run that ends 10 ns after the step fails} -body {
    lassign [tuning_case 120e6 0.87 60e-9 0.02 25e-9] stepped twin
    parameters::tuning_fit $stepped $twin 15e-9 0.02
} -returnCodes error -match glob -result {*cycle groups after the vctrl step*}

test tuning-fit-garbled {an edge that is not a time fails} -body {
    lassign [tuning_case 120e6 0.87 60e-9] stepped twin
    parameters::tuning_fit [lreplace $stepped 100 100 1.2e-8x] $twin 15e-9 0.02
} -returnCodes error -match glob -result {*is not a time*}

test tuning-fit-order {edges out of time order fail} -body {
    lassign [tuning_case 120e6 0.87 60e-9] stepped twin
    parameters::tuning_fit [lreverse $stepped] $twin 15e-9 0.02
} -returnCodes error -match glob -result {*not in time order*}

test tuning-fit-held-gain {with K_dc held, a time constant of twice the run is read} -body {
    lassign [tuning_case 110e6 0.88 250e-9] stepped twin
    fit_matches [parameters::tuning_fit $stepped $twin 15e-9 0.02 110e6] 110e6 0.88 250e-9
} -result 1

test tuning-fit-held-gain-half {a held gain of half the true one cannot fit a slow part} -body {
    lassign [tuning_case 110e6 0.88 250e-9] stepped twin
    parameters::tuning_fit $stepped $twin 15e-9 0.02 55e6
} -returnCodes error -match regexp -result {no slow tuning part|end of the search}

test tuning-fit-held-gain-garbled {a held gain that is not a number fails} -body {
    lassign [tuning_case 110e6 0.88 250e-9] stepped twin
    parameters::tuning_fit $stepped $twin 15e-9 0.02 110MHz
} -returnCodes error -match glob -result {*DC gain of '110MHz'*}

# ---- pump gain -----------------------------------------------------------------------------------
# Reference and Phi0 at code 21 with the reference error_k from its place in
# cycle k, and a 1 ns current pulse of current_k in the window of cycle k,
# which holds I (1 ns + one 5 ps step) of charge.
proc gain_table {errors currents {code 21}} {
    set times [sample_times 22e-9 5e-12]
    set references {}
    set phi0 {}
    set pulses {}
    set edge 1e-9
    foreach error $errors current $currents {
        lappend phi0 [list $edge 2e-9]
        lappend references [list [expr {$edge + $code * 125e-12 + $error}] 2e-9]
        lappend pulses [list [expr {$edge + 2e-9}] $current]
        set edge [expr {$edge + 4e-9}]
    }
    set charge {}
    foreach time $times {
        set value 0.0
        foreach pulse $pulses {
            lassign $pulse start current
            if {$time >= $start - 1e-15 && $time <= $start + 1e-9 + 1e-15} { set value $current }
        }
        lappend charge $value
    }
    return [dict create time $times ref_p [logic_wave $times $references] phi0 [logic_wave $times $phi0] \
                charge $charge]
}

# quiet middle to quiet middle, one window a cycle
proc gain_windows {count} {
    set windows {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend windows [list [expr {$cycle * 4e-9 + 2e-9}] [expr {$cycle * 4e-9 + 6e-9}]]
    }
    return $windows
}

test gain-points-known {phase error and charge of each cycle} -body {
    set table [gain_table {-20e-12 0 30e-12} {2e-5 1e-5 -1.5e-5}]
    set result {}
    foreach point [parameters::gain_points $table 21 [gain_windows 3] 1.8] {
        lassign $point error charge
        lappend result [format "%.2f %.3f" [expr {$error * 1e12}] [expr {$charge * 1e15}]]
    }
    set result
} -result {{-20.00 20.100} {0.00 10.050} {30.00 -15.075}}

test gain-points-code {the same edges read against code 20 are one LSB late} -body {
    set table [gain_table {0 0 0} {0 0 0}]
    format %.2f [expr {[lindex [parameters::gain_points $table 20 [gain_windows 3] 1.8] 0 0] * 1e12}]
} -result 125.00

test gain-points-swapped {reference and Phi0 exchanged fails} -body {
    set table [gain_table {0 0 0} {0 0 0}]
    dict with table {
        set swapped [dict create time $time ref_p $phi0 phi0 $ref_p charge $charge]
    }
    parameters::gain_points $swapped 21 [gain_windows 3] 1.8
} -returnCodes error -match glob -result {*from the place of code 21*}

test gain-points-no-edge {a window without a reference edge fails} -body {
    set table [gain_table {0 0 0} {0 0 0}]
    parameters::gain_points $table 21 [list {13e-9 13.5e-9}] 1.8
} -returnCodes error -match glob -result {*0 reference edges*}

test gain-points-short {a window past the waveform fails} -body {
    set table [gain_table {0 0 0} {0 0 0}]
    parameters::gain_points $table 21 [list {10e-9 30e-9}] 1.8
} -returnCodes error -match glob -result {*does not cover*}

# charge of 0.8 of 1.2 mA per second of error, about a lock point 10 ps late
proc gain_charges {errors gain} {
    lmap error $errors {expr {-$gain * 1.2e-3 * ($error - 10e-12)}}
}

test gain-fit-known {a gain of 0.8 at 1.2 mA} -body {
    set errors {-40e-12 -20e-12 0 20e-12 40e-12}
    set fit [parameters::gain_fit $errors [gain_charges $errors 0.8] 1.2e-3]
    list [format %.4f [dict get $fit gain]] [format %.4e [dict get $fit slope_a]] [expr {[dict get $fit rms_c] < 1e-20}]
} -result {0.8000 -9.6000e-04 1}

test gain-fit-half {half the charge is half the gain} -body {
    set errors {-40e-12 -20e-12 0 20e-12 40e-12}
    format %.4f [dict get [parameters::gain_fit $errors [gain_charges $errors 0.4] 1.2e-3] gain]
} -result 0.4000

test gain-fit-order {points in reverse order give the same gain} -body {
    set errors {-40e-12 -20e-12 0 20e-12 40e-12}
    set charges [gain_charges $errors 0.8]
    lset charges 1 [expr {[lindex $charges 1] + 1e-15}]
    set forward [dict get [parameters::gain_fit $errors $charges 1.2e-3] gain]
    set backward [dict get [parameters::gain_fit [lreverse $errors] [lreverse $charges] 1.2e-3] gain]
    list [format %.4f $forward] [expr {abs($forward - $backward) < 1e-12}]
} -result {0.8042 1}

test gain-fit-sign {charge that rises as the reference comes later fails} -body {
    set errors {-40e-12 -20e-12 0 20e-12 40e-12}
    parameters::gain_fit $errors [gain_charges $errors -0.8] 1.2e-3
} -returnCodes error -match glob -result {*charge rose*}

test gain-fit-garbled {a charge that is not a number fails} -body {
    parameters::gain_fit {-20e-12 0 20e-12} {2e-14 nan -2e-14} 1.2e-3
} -returnCodes error -match glob -result {*'nan'*not a number*}

test gain-fit-missing {two points, or uneven lists, fail} -body {
    list [catch {parameters::gain_fit {-20e-12 20e-12} {2e-14 -2e-14} 1.2e-3} first] \
        [catch {parameters::gain_fit {-20e-12 0 20e-12} {2e-14 -2e-14} 1.2e-3} second] $second
} -result {1 1 {parameters: 3 phase errors and 2 charges, need three or more of each}}

test gain-fit-current {a DC current that is not positive fails} -body {
    parameters::gain_fit {-20e-12 0 20e-12} {2e-14 0 -2e-14} 0
} -returnCodes error -match glob -result {*DC pump current*}

# ---- pump gain dynamics ----------------------------------------------------------------------------
# Per-cycle record of the two-part pump: a cycle at -40 ps, then four steps
# of 20 ps held for the given cycles, each pulse 1.625 ns into its 4 ns cycle,
# 1.2 mA and a constant of 3 fC.
proc dynamic_record {settled fraction tau {held 10} {steps 4}} {
    set period 4e-9
    set place 1.625e-9
    set decay [expr {exp(-$period / $tau)}]
    set lag [expr {exp(-($period - $place) / $tau)}]
    set errors [list -40e-12]
    for {set step 1} {$step <= $steps} {incr step} {
        lappend errors {*}[lrepeat $held [expr {-40e-12 + $step * 20e-12}]]
    }
    set charges {}
    set memory 0.0
    set previous -40e-12
    foreach error $errors {
        set memory [expr {$decay * $memory + $error - $previous}]
        set previous $error
        lappend charges [expr {3e-15 - 1.2e-3 * $settled * ($error + 40e-12)
                               + 1.2e-3 * $settled * (1.0 - $fraction) * $lag * $memory}]
    }
    return [list $errors $charges]
}

proc dynamics_of {record} {
    lassign $record errors charges
    parameters::gain_dynamics $errors $charges 1.2e-3 4e-9 1.625e-9
}

test gain-dynamics-known {0.92 settled, 0.82 of it fast, 12 ns} -body {
    set fit [dynamics_of [dynamic_record 0.92 0.82 12e-9]]
    list [format %.4f [dict get $fit gain_settled]] [format %.4f [dict get $fit gain_fast]] \
        [format %.4f [dict get $fit fast_fraction]] [format %.2f [expr {[dict get $fit tau_s] * 1e9}]] \
        [expr {[dict get $fit dynamic_rms_c] < 1e-21}]
} -result {0.9200 0.7544 0.8200 12.00 1}

test gain-dynamics-record {each cycle's gain after a step, held until the last step has settled} -body {
    set fit [dynamics_of [dynamic_record 0.92 0.82 12e-9 30]]
    set lag [expr {exp(-2.375 / 12.0)}]
    set decay [expr {exp(-4.0 / 12.0)}]
    set gains [dict get $fit cycle_gains]
    list [llength $gains] [near [lindex $gains 0] [expr {0.92 * (1 - 0.18 * $lag)}] 1e-5] \
        [near [lindex $gains 3] [expr {0.92 * (1 - 0.18 * $lag * $decay ** 3)}] 1e-5] \
        [near [dict get $fit gain_first_fit] [lindex $gains 0] 1e-5] [format %.4f [lindex $gains 0]]
} -result {30 1 1 1 0.7841}

test gain-dynamics-unsettled {a step held ten cycles reads the last step's rest in its first cycle} -body {
    set fit [dynamics_of [dynamic_record 0.92 0.82 12e-9]]
    list [format %.4f [lindex [dict get $fit cycle_gains] 0]] [format %.4f [dict get $fit gain_first_fit]]
} -result {0.7856 0.7841}

test gain-dynamics-slow {a time constant of 40 ns and half fast} -body {
    set fit [dynamics_of [dynamic_record 0.90 0.5 40e-9]]
    list [format %.4f [dict get $fit fast_fraction]] [format %.1f [expr {[dict get $fit tau_s] * 1e9}]]
} -result {0.5000 40.0}

test gain-dynamics-sign {charge that rises as the reference comes later fails} -body {
    lassign [dynamic_record 0.92 0.82 12e-9] errors charges
    parameters::gain_dynamics $errors [lmap charge $charges {expr {-$charge}}] 1.2e-3 4e-9 1.625e-9
} -returnCodes error -match glob -result {*settled charge rose*}

test gain-dynamics-garbled {a charge that is not a number fails} -body {
    lassign [dynamic_record 0.92 0.82 12e-9] errors charges
    lset charges 7 nan
    parameters::gain_dynamics $errors $charges 1.2e-3 4e-9 1.625e-9
} -returnCodes error -match glob -result {*'nan'*not a number*}

test gain-dynamics-short {steps held for three cycles, or a single step, fail} -body {
    list [catch {dynamics_of [dynamic_record 0.92 0.82 12e-9 3]} first] $first \
        [catch {dynamics_of [dynamic_record 0.92 0.82 12e-9 10 1]} second] $second
} -result {1 {parameters: a step of the pump's record is held for 3 cycles, fewer than 4} 1 {parameters: the pump's record holds 1 steps of the error, or does not open with one}}

test gain-dynamics-uneven {uneven lists fail} -body {
    lassign [dynamic_record 0.92 0.82 12e-9] errors charges
    parameters::gain_dynamics $errors [lrange $charges 0 end-1] 1.2e-3 4e-9 1.625e-9
} -returnCodes error -match glob -result {*41 phase errors and 40 charges*}

test gain-dynamics-no-lag {a pump without a slow part is all fast} -body {
    format %.4f [dict get [dynamics_of [dynamic_record 0.92 1.0 12e-9]] fast_fraction]
} -result 1.0000

# ---- dump node ----------------------------------------------------------------------
# First-order step response of delay tau, stepped by size at t0.
proc lag_response {tau size t0 stop {step 20e-12} {start 0.8}} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$time < $t0 ? $start : $start + $size * (1.0 - exp(-($time - $t0) / $tau))}]
    }
    return [list $times $values]
}

test response-delay-known {a 20 ns lag gives 20 ns, a 5 ns one 5 ns} -body {
    lassign [lag_response 20e-9 0.02 100e-9 400e-9] times values
    set slow [dict get [parameters::response_delay $times $values 100e-9 0.02] delay_s]
    lassign [lag_response 5e-9 0.02 100e-9 400e-9] times values
    set fast [dict get [parameters::response_delay $times $values 100e-9 0.02] delay_s]
    list [near $slow 20e-9 0.1e-9] [near $fast 5e-9 0.05e-9]
} -result {1 1}

test response-delay-falling {a falling step gives the same delay} -body {
    lassign [lag_response 20e-9 -0.02 100e-9 400e-9] times values
    expr {[near [dict get [parameters::response_delay $times $values 100e-9 -0.02] delay_s] 20e-9 0.1e-9]}
} -result 1

test response-delay-wrong-sign {a response that moves against the step fails} -body {
    lassign [lag_response 20e-9 -0.02 100e-9 400e-9] times values
    parameters::response_delay $times $values 100e-9 0.02
} -returnCodes error -match glob -result {*not near the step*}

test response-delay-unsettled {a record that ends before the response settles fails} -body {
    lassign [lag_response 200e-9 0.02 100e-9 200e-9] times values
    parameters::response_delay $times $values 100e-9 0.02
} -returnCodes error -match glob -result {*not near the step*}

test response-delay-garbled {a value that is not a number fails} -body {
    lassign [lag_response 20e-9 0.02 100e-9 400e-9] times values
    lset values 30 nan
    parameters::response_delay $times $values 100e-9 0.02
} -returnCodes error -match glob -result {*'nan'*not a number*}

test response-delay-outside {a step outside the record fails} -body {
    lassign [lag_response 20e-9 0.02 100e-9 400e-9] times values
    parameters::response_delay $times $values 500e-9 0.02
} -returnCodes error -match glob -result {*outside the record*}

test dump-sensitivity-known {60 fC at +10 mV and 42 fC at -10 mV: 0.9 pF; 20 mV apart: 0.45 pF} -body {
    list [format %.3f [expr {[dict get [parameters::dump_sensitivity {60e-15 42e-15} 0.01] charge_f] * 1e12}]] \
        [format %.3f [expr {[dict get [parameters::dump_sensitivity {60e-15 42e-15} 0.02] charge_f] * 1e12}]]
} -result {0.900 0.450}

test dump-sensitivity-swapped {charges in the other order fail} -body {
    parameters::dump_sensitivity {42e-15 60e-15} 0.01
} -returnCodes error -match glob -result {*charge fell*}

test dump-sensitivity-garbled {a missing or garbled charge, or no offset, fails} -body {
    list [catch {parameters::dump_sensitivity {60e-15} 0.01} first] $first \
        [catch {parameters::dump_sensitivity {60e-15 x} 0.01} second] [string match {*not a number*} $second] \
        [catch {parameters::dump_sensitivity {60e-15 42e-15} 0.0} third] $third
} -result {1 {parameters: 1 dump node charges, need two} 1 1 1 {parameters: a dump node offset of 0 V}}

# ---- pump step -----------------------------------------------------------------------
# Two cycles after steps of +20 and -20 ps at 1.2 mA: 38.4 fC apart is 0.8 of
# the current, 43.2 fC apart 0.9.
set step_up   {{22e-12 -10e-15} {22e-12 -12e-15}}
set step_down {{-18e-12 28.4e-15} {-18e-12 31.2e-15}}

test step-gains-known {0.8 and 0.9 of the current from 40 ps apart} -body {
    lmap gain [dict get [parameters::step_gains $step_up $step_down 1.2e-3] gains] {format %.3f $gain}
} -result {0.800 0.900}

test step-gains-half {twice the current reads half the gain} -body {
    lmap gain [dict get [parameters::step_gains $step_up $step_down 2.4e-3] gains] {format %.3f $gain}
} -result {0.400 0.450}

test step-gains-swapped {the steps in the other order fail} -body {
    parameters::step_gains $step_down $step_up 1.2e-3
} -returnCodes error -match glob -result {*not a later reference in the first}

test step-gains-sign {charge that rises with a later reference fails} -body {
    parameters::step_gains {{22e-12 30e-15} {22e-12 30e-15}} {{-18e-12 10e-15} {-18e-12 10e-15}} 1.2e-3
} -returnCodes error -match glob -result {*not positive}

test step-gains-garbled {records of unequal length, a garbled value or no current fail} -body {
    list [catch {parameters::step_gains $step_up [lrange $step_down 0 0] 1.2e-3} first] $first \
        [catch {parameters::step_gains {{22e-12 x} {22e-12 -12e-15}} $step_down 1.2e-3} second] \
        [string match {*not a number*} $second] \
        [catch {parameters::step_gains {{22e-12} {22e-12 -12e-15}} $step_down 1.2e-3} third] \
        [string match {*not an error and a charge*} $third] \
        [catch {parameters::step_gains $step_up $step_down 0.0} fourth] $fourth
} -result {1 {parameters: step records of 2 and 1 cycles} 1 1 1 1 1 {parameters: a pump current of 0 A}}

test edge-place-known {edges 1.6 and 1.7 ns into their windows place at 1.65 ns} -body {
    format %.3e [parameters::edge_place {1.6e-9 5.7e-9} {{0 4e-9} {4e-9 8e-9}}]
} -result {1.650e-09}

test edge-place-late {the same edges against windows 1 ns earlier place 1 ns later} -body {
    format %.3e [parameters::edge_place {1.6e-9 5.7e-9} {{-1e-9 3e-9} {3e-9 7e-9}}]
} -result {2.650e-09}

test edge-place-missing {a window with no edge or two fails} -body {
    list [catch {parameters::edge_place {1.6e-9} {{0 4e-9} {4e-9 8e-9}}} first] $first \
        [catch {parameters::edge_place {1.6e-9 2.0e-9} {{0 4e-9}}} second] [string match {*2 edges*} $second] \
        [catch {parameters::edge_place {1.6e-9} {}} third] $third
} -result {1 {parameters: 0 edges in [4e-09, 8e-09] s, not one} 1 1 1 {parameters: no window to place an edge in}}

# ---- loads on cp ---------------------------------------------------------------------
# The cp source's current for a step of size at t0 into a node of c0 with
# loads {C tau ...}: the node's charge in the first sample, each load's
# through its time constant, on a quiescent draw of base.
proc load_record {c0 loads size t0 stop {base -5e-6} {step 20e-12}} {
    set times {}
    set currents {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set drawn 0.0
        if {$time > $t0} {
            set since [expr {$time - $t0}]
            if {$since <= $step} { set drawn [expr {$c0 / $step}] }
            foreach {load tau} $loads {
                set drawn [expr {$drawn + $load / $tau * exp(-$since / $tau)}]
            }
        }
        lappend times $time
        lappend currents [expr {$base - $size * $drawn}]
    }
    return [list $times $currents]
}

proc load_figures {result} {
    list [format %.2f [expr {[dict get $result capacitance_f] * 1e12}]] \
        {*}[lmap value [dict get $result load_f] tau [dict get $result tau_s] {
            list [format %.2f [expr {$value * 1e12}]] [format %.1f [expr {$tau * 1e9}]]
        }]
}

test cp-load-known {0.2 pF with 1 pF behind 3 ns and 1.2 pF behind 13 ns comes back} -body {
    lassign [load_record 0.2e-12 {1.0e-12 3e-9 1.2e-12 13e-9} 0.02 100e-9 400e-9] times currents
    set result [parameters::cp_load $times $currents 100e-9 0.02]
    lassign [dict get $result load_f] first second
    lassign [dict get $result tau_s] fast slow
    list [near [dict get $result capacitance_f] 0.2e-12 0.04e-12] [near $first 1.0e-12 0.06e-12] \
        [near $second 1.2e-12 0.06e-12] [near $fast 3e-9 0.4e-9] [near $slow 13e-9 1.6e-9]
} -result {1 1 1 1 1}

test cp-load-other-order {the loads given slow first come back fast first, and a falling step gives the same} -body {
    lassign [load_record 0.2e-12 {1.2e-12 13e-9 1.0e-12 3e-9} 0.02 100e-9 400e-9] times currents
    set rising [load_figures [parameters::cp_load $times $currents 100e-9 0.02]]
    lassign [load_record 0.2e-12 {1.0e-12 3e-9 1.2e-12 13e-9} -0.02 100e-9 400e-9] times currents
    set falling [load_figures [parameters::cp_load $times $currents 100e-9 -0.02]]
    list [expr {$rising eq $falling}] [near [lindex $rising 1 1] 3.0 0.1] [near [lindex $rising 2 1] 13.0 0.2]
} -result {1 1 1}

test cp-load-doubled {twice the loads read twice, at the same time constants} -body {
    lassign [load_record 0.2e-12 {1.0e-12 3e-9 1.2e-12 13e-9} 0.02 100e-9 400e-9] times currents
    set single [parameters::cp_load $times $currents 100e-9 0.02]
    lassign [load_record 0.4e-12 {2.0e-12 3e-9 2.4e-12 13e-9} 0.02 100e-9 400e-9] times currents
    set double [parameters::cp_load $times $currents 100e-9 0.02]
    set ratios [lmap key {capacitance_f load_f} {
        lmap one [dict get $single $key] two [dict get $double $key] { format %.3f [expr {$two / $one}] }
    }]
    list {*}$ratios [expr {[dict get $single tau_s] eq [dict get $double tau_s]}] \
        [near [lindex [dict get $double load_f] 1] 2.4e-12 0.1e-12]
} -result {2.000 {2.000 2.000} 1 1}

test cp-load-slow {0.26 pF behind 2.6 ns and 0.25 pF behind 500 ns over 3 us come back} -body {
    lassign [load_record 0.16e-12 {0.26e-12 2.6e-9 0.25e-12 500e-9} 0.02 100e-9 3.1e-6] times currents
    set result [parameters::cp_load $times $currents 100e-9 0.02]
    lassign [dict get $result load_f] first second
    lassign [dict get $result tau_s] fast slow
    list [near [dict get $result capacitance_f] 0.16e-12 0.02e-12] [near $first 0.26e-12 0.02e-12] \
        [near $second 0.25e-12 0.02e-12] [near $fast 2.6e-9 0.3e-9] [near $slow 500e-9 25e-9]
} -result {1 1 1 1 1}

test cp-load-wrong-sign {a current against the step fails} -body {
    lassign [load_record 0.2e-12 {1.0e-12 3e-9 1.2e-12 13e-9} -0.02 100e-9 400e-9] times currents
    parameters::cp_load $times $currents 100e-9 0.02
} -returnCodes error -match glob -result {*not a positive capacitance*}

test cp-load-unsettled {a load still charging at the record's end fails} -body {
    lassign [load_record 0.2e-12 {1.0e-12 3e-9 1.2e-12 200e-9} 0.02 100e-9 400e-9] times currents
    parameters::cp_load $times $currents 100e-9 0.02
} -returnCodes error -match glob -result {*still charged*}

test cp-load-garbled {a value that is not a number, a short record or no step fails} -body {
    lassign [load_record 0.2e-12 {1.0e-12 3e-9} 0.02 100e-9 400e-9] times currents
    set garbled $currents
    lset garbled 300 nan
    list [catch {parameters::cp_load $times $garbled 100e-9 0.02} first] [string match {*'nan'*not a number*} $first] \
        [catch {parameters::cp_load $times $currents 300e-9 0.02} second] [string match {*less than*after it*} $second] \
        [catch {parameters::cp_load $times $currents 100e-9 0.0} third] $third
} -result {1 1 1 1 1 {parameters: a cp load record with a step of zero}}
