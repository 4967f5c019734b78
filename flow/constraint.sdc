# ------------------------------------------------------------------------------
# constraint.sdc         clocks, ports and crossings of minrot_logic
# ------------------------------------------------------------------------------

# ---- clocks ---------------------------------------------------------------------
set ref_period 16.0

# clk_fb4 is Phi0 divided by four. Band search lets the oscillator run up to
# about 2.31 GHz at the fast corner, so the clock is timed at 72 MHz.
set fb_period  13.5

create_clock -name clk_ref4 -period $ref_period [get_ports clk_ref4]
create_clock -name clk_fb4  -period $fb_period  [get_ports clk_fb4]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- on-chip variation ----------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- drivers and loads ----------------------------------------------------------
set async_inputs   [get_ports {rst_n start pair_error target_code[*]}]
set code_outputs   [get_ports {code[*]}]
set analog_outputs [get_ports {band[*] preset preset_sel[*] icp_scale[*] enable watch}]
set status_outputs [get_ports {locked cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ---- asynchronous inputs --------------------------------------------------------
# Every data input and the reset enter through two-flop synchronisers on
# clk_ref4 (the reset through reset_sync in both domains). They get a
# bound on the wire to the first stage and no hold check.
set_input_delay 0.0 -clock clk_ref4 $async_inputs
set_max_delay 4.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- outputs --------------------------------------------------------------------
# The first retime rank takes code on the reference's falling edge at least
# 4 ns after clk_ref4, and the sample before it lies at least 4 ns ahead of
# the edge.
set_output_delay -max [expr {$ref_period - 4.0}] -clock clk_ref4 $code_outputs
set_output_delay -min 0.0 -clock clk_ref4 $code_outputs

# band, presets, pump scale and enable settle for many cycles before they are
# used, so half a cycle is left to the analog side.
set_output_delay -max [expr {$ref_period / 2.0}] -clock clk_ref4 $analog_outputs
set_output_delay -min 0.0 -clock clk_ref4 $analog_outputs

# locked and cal_fail go to the SoC, which synchronises them.
set_output_delay -max [expr {$ref_period / 2.0}] -clock clk_ref4 $status_outputs
set_output_delay -min 0.0 -clock clk_ref4 $status_outputs

# ---- clock crossings ------------------------------------------------------------
# The two clocks are asynchronous. Every path between them ends on a
# synchroniser's first stage (the Gray count and ref_lost into clk_ref4,
# ref_phase, enable and ack into clk_fb4) or on enable and locked through
# ref_lost. Each is held to one clk_fb4 period, so the Gray bits arrive
# within one count of each other.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_fb4] -to [get_clocks clk_ref4]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref4] -to [get_clocks clk_fb4]
set_false_path -hold -from [get_clocks clk_fb4] -to [get_clocks clk_ref4]
set_false_path -hold -from [get_clocks clk_ref4] -to [get_clocks clk_fb4]
