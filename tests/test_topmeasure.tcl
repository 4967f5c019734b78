# ------------------------------------------------------------------------------
# test_topmeasure.tcl    known answers for the top bench checks
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches topmeasure.tcl]
set cases [file join $root tests cases]
set scope minrot_logic_trace.logic_core

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- trace -----------------------------------------------------------------------
test top-trace-resets {both reset releases at their own times} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    list [near [topmeasure::rise_time $trace $scope.rst_ref_n] 32e-9 1e-15] \
        [near [topmeasure::rise_time $trace $scope.rst_fb_n] 40e-9 1e-15]
} -result {1 1}

test top-trace-alias {a net listed in two scopes carries the same changes} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    expr {[dict get $trace $scope.rst_ref_n] eq [dict get $trace $scope.control.rst_n]}
} -result 1

test top-trace-gray {five Gray steps for five clk_fb4 edges after the reset, a rise from x not counted} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    list [topmeasure::gray_steps $trace $scope.fb_gray 40e-9 130e-9] \
        [topmeasure::rising_count $trace $scope.clk_fb4 40e-9 130e-9] \
        [topmeasure::rising_count $trace $scope.clk_fb4 0 130e-9]
} -result {5 5 7}

test top-trace-short-vector {a vector written short is extended with zeros} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    lindex [dict get $trace $scope.fb_gray] end 1
} -result 0111

test top-trace-state {the sequencer ends in state 1 and the parameter reads 64} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    list [topmeasure::final_value $trace $scope.control.state] \
        [topmeasure::final_value $trace $scope.control.SETTLE_CYCLES]
} -result {1 64}

test top-trace-gray-skip {a Gray count that jumps by two fails} -body {
    set trace [topmeasure::read_vcd [file join $cases top_gray_skip.vcd]]
    topmeasure::gray_steps $trace $scope.fb_gray 40e-9 130e-9
} -returnCodes error -match glob -result {*steps from 3 to 5*}

test top-trace-unknown {a count still unknown at the window's start fails} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    topmeasure::gray_steps $trace $scope.fb_gray 0 130e-9
} -returnCodes error -match glob -result {*after 'xxxx'*}

test top-trace-no-rise {a reset that never rises fails} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    topmeasure::rise_time $trace $scope.control.state
} -returnCodes error -match glob -result {*does not end high*}

test top-trace-no-signal {a signal missing from the trace fails} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    topmeasure::final_value $trace $scope.band
} -returnCodes error -match glob -result {*no signal*}

test top-trace-missing {a missing trace fails} -body {
    topmeasure::read_vcd [file join $cases top_no_such.vcd]
} -returnCodes error -match glob -result {*no trace file*}

test top-trace-garbled {a vector change without its code fails} -body {
    topmeasure::read_vcd [file join $cases top_garbled.vcd]
} -returnCodes error -match glob -result {*undeclared signal*}

test top-trace-truncated {a trace without the end of its definitions fails} -body {
    topmeasure::read_vcd [file join $cases top_no_definitions.vcd]
} -returnCodes error -match glob -result {*end of definitions*}

# ---- settling ----------------------------------------------------------------------
# Samples every 125 ps of an expression of t over [0, stop].
proc wave {expression stop} {
    set times {}
    set values {}
    for {set step 0} {$step * 125e-12 <= $stop + 1e-15} {incr step} {
        set time [expr {$step * 125e-12}]
        lappend times $time
        lappend values [expr [string map [list t $time] $expression]]
    }
    return [list $times $values]
}

test top-settle-exponential {0.85 V with a 10 ns rise and 2 GHz ripple is within 10 mV after 44 ns} -body {
    lassign [wave {0.85 * (1 - exp(-t / 10e-9)) + 0.02 * sin(2 * 3.14159265 * 2e9 * t)} 200e-9] times values
    near [topmeasure::settle_time $times $values 0.85 0.010 4e-9 200e-9] 44e-9 1e-15
} -result 1

test top-settle-high-first {an overshoot after an undershoot counts from the overshoot} -body {
    lassign [wave {t < 20e-9 ? 0.80 : (t < 40e-9 ? 0.90 : 0.85)} 100e-9] times values
    near [topmeasure::settle_time $times $values 0.85 0.010 4e-9 100e-9] 40e-9 1e-15
} -result 1

test top-settle-low-first {an undershoot after an overshoot counts from the undershoot} -body {
    lassign [wave {t < 20e-9 ? 0.90 : (t < 40e-9 ? 0.80 : 0.85)} 100e-9] times values
    near [topmeasure::settle_time $times $values 0.85 0.010 4e-9 100e-9] 40e-9 1e-15
} -result 1

test top-settle-never {a level that misses at the end fails} -body {
    lassign [wave {0.85 * (1 - exp(-t / 10e-9))} 30e-9] times values
    topmeasure::settle_time $times $values 0.85 0.010 4e-9 28e-9
} -returnCodes error -match glob -result {*last window's mean*}

test top-settle-short {samples that end early fail} -body {
    lassign [wave 0.85 10e-9] times values
    topmeasure::settle_time $times $values 0.85 0.010 4e-9 20e-9
} -returnCodes error -match glob -result {*window 3 holds*}

# ---- logic words -------------------------------------------------------------------
test top-bus-order {band 4 is bit 2 high, the first name the least significant} -body {
    set table [dict create time {0 1} band0 {0 0} band1 {0 0.01} band2 {0 1.79}]
    list [topmeasure::bus_value $table {band0 band1 band2} 1.8] \
        [topmeasure::bus_value $table {band2 band1 band0} 1.8]
} -result {4 1}

test top-bus-undefined {a net at half the supply fails} -body {
    set table [dict create time {0 1} band0 {0 0.9} band1 {0 0} band2 {0 1.8}]
    topmeasure::bus_value $table {band0 band1 band2} 1.8
} -returnCodes error -match glob -result {*neither low nor high*}

test top-bus-missing {a column missing from the table fails} -body {
    topmeasure::bus_value [dict create time {0 1} band0 {0 0}] {band0 band1} 1.8
} -returnCodes error -match glob -result {*no column band1*}

# ---- judgement -----------------------------------------------------------------------
# A run of 130 ns whose figures are taken over the last 60 ns, with sine clocks
# sampled every 50 ps so the crossings interpolate exactly enough.
proc run_table {fb_hz out_divide band_bits} {
    set vdd 1.8
    set pi 3.14159265358979
    set table [dict create]
    set columns {time clk_ref4 clk_fb4 clk_out vctrl vmid band0 band1 band2
                 preset_sel0 preset_sel1 preset_sel2 icp_scale0 icp_scale1 icp_scale2}
    foreach column $columns { dict set table $column {} }
    set levels [dict create preset_sel0 $vdd preset_sel1 $vdd preset_sel2 0 \
                    icp_scale0 $vdd icp_scale1 $vdd icp_scale2 0]
    foreach bit {0 1 2} level $band_bits { dict set levels band$bit [expr {$level * $vdd}] }
    for {set step 0} {$step <= 2600} {incr step} {
        set time [expr {$step * 50e-12}]
        dict lappend table time $time
        dict lappend table clk_ref4 [expr {0.5 * $vdd * (1 + sin(2 * $pi * 62.5e6 * $time))}]
        dict lappend table clk_fb4 [expr {0.5 * $vdd * (1 + sin(2 * $pi * $fb_hz * $time))}]
        dict lappend table clk_out [expr {0.5 * $vdd * (1 + sin(2 * $pi * $fb_hz * $out_divide * $time))}]
        dict lappend table vctrl [expr {0.85 * (1 - exp(-$time / 10e-9))}]
        dict lappend table vmid 0.85
        dict for {name level} $levels { dict lappend table $name $level }
    }
    return $table
}

set settings [dict create vdd 1.8 release_time 20e-9 start_time 60e-9 stop 130e-9 window 60e-9 \
                  reference_hz 250e6 divide 8 preset_level 0.85 preset_margin 0.010 \
                  ladder_margin 0.025 ratio_margin 0.002 band 4 preset_sel 3 icp_scale 3 \
                  state 1 scope $scope]

test top-judge-all-seen {a run that shows every step passes every line} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    lassign [topmeasure::judge [run_table 62.0e6 32 {0 0 1}] $trace $settings] lines messages
    list [lmap line $lines {lindex $line 0}] [lmap line $lines {lindex $line 2}] $messages \
        [lmap line $lines {if {[lindex $line 0] in {reset_released_ns preset_reached_ns clk_ref4_mhz clk_fb4_mhz gray_count_steps}} {lindex $line 1} else continue}]
} -result {{reset_released_ns preset_level_v preset_reached_ns clk_ref4_mhz clk_fb4_mhz gray_count_steps clk_fb4_edges_in_logic band_word preset_sel_word icp_scale_word sequencer_state} {1 1 1 1 1 1 1 1 1 1 1} {} {32.0 44.0 62.5000 62.0000 5}}

test top-judge-divider {clk_fb4 at a sixteenth of clk_out is not seen} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    lassign [topmeasure::judge [run_table 62.0e6 16 {0 0 1}] $trace $settings] lines
    lmap line $lines {if {[lindex $line 2]} continue; lindex $line 0}
} -result clk_fb4_mhz

test top-judge-lost-edges {a logic that saw fewer clk_fb4 edges than the divider gave is not seen} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    lassign [topmeasure::judge [run_table 93.0e6 32 {0 0 1}] $trace $settings] lines
    lmap line $lines {if {[lindex $line 2]} continue; lindex $line 0}
} -result clk_fb4_edges_in_logic

test top-judge-band-swapped {band bits in the wrong order are not seen} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    lassign [topmeasure::judge [run_table 62.0e6 32 {1 0 0}] $trace $settings] lines
    lmap line $lines {if {[lindex $line 2]} continue; list [lindex $line 0] [lindex $line 1]}
} -result {{band_word 1}}

test top-judge-early-reset {a reset released before rst_n rose is not seen} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    set early [dict replace $settings release_time 35e-9]
    lassign [topmeasure::judge [run_table 62.0e6 32 {0 0 1}] $trace $early] lines
    lmap line $lines {if {[lindex $line 2]} continue; lindex $line 0}
} -result reset_released_ns

test top-judge-no-count {a trace without the Gray count gives none, not a pass} -body {
    set trace [topmeasure::read_vcd [file join $cases top_logic.vcd]]
    dict unset trace $scope.fb_gray
    lassign [topmeasure::judge [run_table 62.0e6 32 {0 0 1}] $trace $settings] lines messages
    list [lmap line $lines {if {[lindex $line 2]} continue; list [lindex $line 0] [lindex $line 1]}] \
        [string match {*no signal*fb_gray*} $messages]
} -result {{{gray_count_steps none} {clk_fb4_edges_in_logic none}} 1}
