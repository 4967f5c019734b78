# ------------------------------------------------------------------------------
# test_crossings.tcl     figures and limits of the crossing runs
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc names_failed {checks} {
    set names {}
    foreach check $checks {
        lassign $check name text pass
        if {!$pass} { lappend names $name }
    }
    return $names
}

# ---- figures ---------------------------------------------------------------------
test figures-read {figures by name, other lines ignored} -body {
    set figures [crossings::read_figures [case_text crossing_figures.txt]]
    list [dict get $figures fmin_ghz] [dict get $figures overlap_mhz] [dict size $figures]
} -result {{1.913 1} {22.5 1} 6}

test figures-repeated {a repeated name keeps its last value and its count} -body {
    dict get [crossings::read_figures [case_text crossing_figures.txt]] up_rise
} -result {2.3e-08 2}

test figures-garbled {a garbled number fails} -body {
    crossings::read_figures [case_text crossing_garbled.txt]
} -returnCodes error -match glob -result {figure fmax_ghz has no number*}

test figures-missing-file {a missing run reads as missing} -body {
    dict get [crossings::load_run $cases no_such_deck tt] status
} -result missing

# ---- limits ------------------------------------------------------------------------
test judge-max {at most 1.95 GHz, either side} -body {
    list [crossings::judge max 1.95 1.913] [crossings::judge max 1.95 1.972]
} -result {1 0}

test judge-min {at least 2.05 GHz, either side} -body {
    list [crossings::judge min 2.05 2.101] [crossings::judge min 2.05 2.049]
} -result {1 0}

test judge-abs-sign {a skew of -13 ps fails like +13 ps} -body {
    list [crossings::judge abs 12 -11] [crossings::judge abs 12 -13] [crossings::judge abs 12 13]
} -result {1 0 0}

test judge-range {0.9 to 1.1 ns, below, inside and above} -body {
    list [crossings::judge range {0.9 1.1} 0.85] [crossings::judge range {0.9 1.1} 1.0] \
        [crossings::judge range {0.9 1.1} 1.24]
} -result {0 1 0}

test judge-near {within 8% of the reference, a factor of 2 fails} -body {
    list [crossings::judge near 0.08 1.05 1.0] [crossings::judge near 0.08 0.93 1.0] \
        [crossings::judge near 0.08 2.0 1.0] [crossings::judge near 0.08 0.5 1.0]
} -result {1 1 0 0}

test judge-near-no-reference {near with no reference run fails} -body {
    crossings::judge near 0.08 1.0 ""
} -result 0

test judge-nan {nan fails even a loose limit} -body {
    list [crossings::judge max 1e9 nan] [crossings::judge min -1e9 nan] [crossings::judge abs 1e9 inf]
} -result {0 0 0}

# ---- checks of a run ---------------------------------------------------------------
test checks-vco-pass {the band rows of a good run pass} -body {
    set figures [dict create fmin_ghz {1.913 1} fmax_ghz {2.101 1} overlap_mhz {22.5 1} \
                     oscillation_failures {0 1}]
    names_failed [crossings::check_run vco $figures ok {}]
} -result {}

test checks-vco-missing {withheld band figures fail as missing} -body {
    set figures [dict create oscillation_failures {2 1}]
    names_failed [crossings::check_run vco $figures ok {}]
} -result {fmin_ghz fmax_ghz overlap_mhz oscillation_failures}

test checks-failed-run {a run that failed fails even with good figures} -body {
    set figures [dict create fmin_ghz {1.913 1} fmax_ghz {2.101 1} overlap_mhz {22.5 1} \
                     oscillation_failures {0 1}]
    names_failed [crossings::check_run vco $figures failed {}]
} -result {(run)}

test checks-glob {every figure under a glob is checked} -body {
    set figures [crossings::read_figures [case_text crossing_figures.txt]]
    names_failed [crossings::check_run vco_startup $figures ok {}]
} -result {startup_failures case1_pass}

test judge-ratio {a start-up current against the bias current of the same run} -body {
    list [crossings::judge ratio {ibias_ua 0.9 1.1} 98.0 98.0] \
        [crossings::judge ratio {ibias_ua 0.9 1.1} 49.0 98.0] \
        [crossings::judge ratio {ibias_ua 0.9 1.1} 98.0 49.0] \
        [crossings::judge ratio {ibias_ua 0.9 1.1} 98.0 ""]
} -result {1 0 0 0}

test checks-ratio {ratio reads the other figure of the same run} -body {
    set figures [dict create ibias_ua {98.0 1} startup_ibias_ua {3.1 1} icp_r_v {1.90 1} \
                     tail_loop_pm_deg {109.5 1} tail_loop_gain_margin_db {24.6 1}]
    set reference [dict create icp_r_v {1.91 1} startup_ibias_ua {3.1 1}]
    names_failed [crossings::check_run bias $figures ok $reference]
} -result {startup_ibias_ua}

test checks-near-scale {icp_r_v twice the reference fails} -body {
    set figures [dict create ibias_ua {98.0 1} startup_ibias_ua {98.0 1} icp_r_v {3.8 1} \
                     tail_loop_pm_deg {109.5 1} tail_loop_gain_margin_db {24.6 1}]
    set reference [dict create icp_r_v {1.9 1}]
    names_failed [crossings::check_run bias $figures ok $reference]
} -result {icp_r_v}

test checks-tail-loop {tail share margins under their limits fail, each alone} -body {
    set reference [dict create icp_r_v {1.9 1}]
    set result {}
    foreach {margin gain} {30.0 24.6 109.5 5.0 46.0 11.0} {
        set figures [dict create ibias_ua {96.4 1} startup_ibias_ua {96.4 1} icp_r_v {1.9 1} \
                         tail_loop_pm_deg [list $margin 1] tail_loop_gain_margin_db [list $gain 1]]
        lappend result [names_failed [crossings::check_run bias $figures ok $reference]]
    }
    set result
} -result {tail_loop_pm_deg tail_loop_gain_margin_db {}}

test checks-tail-loop-missing {a bias run without the tail loop figures fails} -body {
    set figures [dict create ibias_ua {96.4 1} startup_ibias_ua {96.4 1} icp_r_v {1.9 1}]
    names_failed [crossings::check_run bias $figures ok [dict create icp_r_v {1.9 1}]]
} -result {tail_loop_pm_deg tail_loop_gain_margin_db}

# ---- ngspice log -------------------------------------------------------------------
test log-error {an ngspice error inside a progress line is found} -body {
    crossings::log_error [file join $cases crossing_error]
} -result {Reference value :  1.00000e+08Error: indexing a scalar (cin)}

test log-clean {figure names holding "error" and a clamped argument are no error} -body {
    crossings::log_error [file join $cases crossing_clean]
} -result {}

test log-missing {a folder with no run.log fails} -body {
    crossings::log_error [file join $cases no_such_folder]
} -result {no run.log}
