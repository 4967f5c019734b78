# ------------------------------------------------------------------------------
# test_flow.tcl          known answers for the flow report readers
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flowreport.tcl]
set cases [file join $root tests cases]

proc flow_case {name} {
    flowreport::read_text [file join $::cases $name]
}

# ---- slack ---------------------------------------------------------------------
test slack-routed-setup {setup paths of the routed logic at the slow corner} -body {
    flowreport::worst_slack [flow_case flow_routed_slow.max]
} -result -2.026

test slack-routed-hold {hold paths of the routed logic at the fast corner} -body {
    flowreport::worst_slack [flow_case flow_routed_fast.min]
} -result 0.106

test slack-worst-either-order {the smaller of two groups wins in both orders} -body {
    list [flowreport::worst_slack [flow_case flow_slack_two_groups_a.txt]] \
         [flowreport::worst_slack [flow_case flow_slack_two_groups_b.txt]]
} -result {0.714 0.714}

test slack-negative {a violated path keeps its sign} -body {
    flowreport::worst_slack [flow_case flow_slack_violated.txt]
} -result -8.190

test slack-garbled {a slack that is not a number fails} -body {
    flowreport::worst_slack [flow_case flow_slack_garbled.txt]
} -returnCodes error -match glob -result {flowreport: unreadable slack line*}

test slack-sign-verdict {a negative slack marked MET fails} -body {
    flowreport::worst_slack [flow_case flow_slack_sign.txt]
} -returnCodes error -match glob -result {flowreport: slack -0.052 marked MET}

test slack-no-paths {a report without paths fails} -body {
    flowreport::worst_slack [flow_case flow_slack_none.txt]
} -returnCodes error -result {flowreport: no slack in the report}

test slack-missing {a missing report fails} -body {
    flow_case flow_no_such_report.max
} -returnCodes error -match glob -result {flowreport: no report *}

# ---- derate --------------------------------------------------------------------
test derate-routed {the timer's own constraints of the routed run give 5 percent} -body {
    flowreport::derate_pct [flow_case flow_routed_slow.sdc]
} -result 5.00

test derate-smallest-either-order {3 percent early on cells wins in both orders} -body {
    list [flowreport::derate_pct [flow_case flow_derate_split.sdc]] \
         [flowreport::derate_pct [flow_case flow_derate_split_swapped.sdc]]
} -result {3.00 3.00}

test derate-clock-nets {a smaller derate on clock nets alone counts} -body {
    flowreport::derate_pct [flow_case flow_derate_clock_net.sdc]
} -result 3.00

test derate-cells-only {derates on cells alone leave nets uncovered and fail} -body {
    flowreport::derate_pct [flow_case flow_derate_cell_only.sdc]
} -returnCodes error -match glob -result {flowreport: no early net derate*}

test derate-data-only {derates on data paths alone leave clocks uncovered and fail} -body {
    flowreport::derate_pct [flow_case flow_derate_data_only.sdc]
} -returnCodes error -match glob -result {flowreport: no early * derate on clock*}

test derate-garbled {a derate without a number fails} -body {
    flowreport::derate_pct [flow_case flow_derate_garbled.sdc]
} -returnCodes error -match glob -result {flowreport: unreadable derate line*}

test derate-none {constraints without a derate fail} -body {
    flowreport::derate_pct [flow_case flow_slack_none.txt]
} -returnCodes error -match glob -result {flowreport: no early cell derate*}

# ---- routing -------------------------------------------------------------------
test route-clean {the routed run's report and log agree on none} -body {
    flowreport::drc_violations [flow_case flow_route_clean.rpt] [flow_case flow_route_clean.log]
} -result 0

test route-listed {three listed violations, counted by the log too} -body {
    flowreport::drc_violations [flow_case flow_route_three.rpt] [flow_case flow_route_three.log]
} -result 3

test route-disagree {a report that lists fewer than the log counts fails} -body {
    flowreport::drc_violations [flow_case flow_route_clean.rpt] [flow_case flow_route_three.log]
} -returnCodes error -match glob -result {flowreport: the route log counts 3 violations*}

test route-no-count {a log cut before its count fails} -body {
    flowreport::drc_violations [flow_case flow_route_clean.rpt] [flow_case flow_slack_none.txt]
} -returnCodes error -match glob -result {flowreport: no violation count*}

test antenna-routed {the routed run's antenna check} -body {
    flowreport::antenna_violations [flow_case flow_route_clean.log]
} -result 0

test antenna-last {the last check in the log counts} -body {
    flowreport::antenna_violations [flow_case flow_route_three.log]
} -result 2

test antenna-missing {a log without an antenna check fails} -body {
    flowreport::antenna_violations [flow_case flow_slack_garbled.txt]
} -returnCodes error -match glob -result {flowreport: no antenna count*}

# ---- checks and CPU time -------------------------------------------------------
test setup-clean {an empty check_setup report has no warnings} -body {
    flowreport::setup_warnings "\n\n"
} -result {}

test setup-warning {each line of check_setup is a warning} -body {
    llength [flowreport::setup_warnings "Warning: There are 2 unconstrained endpoints.\n  code\[0\]\n"]
} -result 2

test cpu-sum {user and system of each run add up} -body {
    flowreport::cpu_seconds "cpu 100.5 20.0\ncpu 3.25 0.25\n" 2
} -result 124.0

test cpu-missing-run {one time short of the runs fails} -body {
    flowreport::cpu_seconds "cpu 100.5 20.0\n" 2
} -returnCodes error -match glob -result {flowreport: 1 CPU times for 2 runs}

test cpu-garbled {a time line without numbers does not count} -body {
    flowreport::cpu_seconds "cpu 1.0 -\ncpu 1.0 0.5\n" 2
} -returnCodes error -match glob -result {flowreport: 1 CPU times*}

tcltest::cleanupTests
