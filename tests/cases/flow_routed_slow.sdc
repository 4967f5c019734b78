# build/flow/timing/slow.sdc, written by flow/timing.tcl in a run of tclsh flow/flow.tcl
###############################################################################
# Created by write_sdc
###############################################################################
current_design minrot_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_ref4 -period 16.0000 [get_ports {clk_ref4}]
set_clock_uncertainty -setup 0.2000 clk_ref4
set_clock_uncertainty -hold 0.0500 clk_ref4
set_propagated_clock [get_clocks {clk_ref4}]
create_clock -name clk_fb4 -period 13.5000 [get_ports {clk_fb4}]
set_clock_uncertainty -setup 0.2000 clk_fb4
set_clock_uncertainty -hold 0.0500 clk_fb4
set_propagated_clock [get_clocks {clk_fb4}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {pair_error}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {start}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {target_code[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {target_code[1]}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {target_code[2]}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {target_code[3]}]
set_input_delay 0.0000 -clock [get_clocks {clk_ref4}] -add_delay [get_ports {target_code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {band[0]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {band[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {band[1]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {band[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {band[2]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {band[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {cal_fail}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {cal_fail}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {code[0]}]
set_output_delay 12.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {code[1]}]
set_output_delay 12.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {code[2]}]
set_output_delay 12.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {code[3]}]
set_output_delay 12.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {code[4]}]
set_output_delay 12.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {enable}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {enable}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {icp_scale[0]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {icp_scale[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {icp_scale[1]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {icp_scale[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {icp_scale[2]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {icp_scale[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {locked}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {locked}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {preset}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {preset}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {preset_sel[0]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {preset_sel[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {preset_sel[1]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {preset_sel[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {preset_sel[2]}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {preset_sel[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref4}] -min -add_delay [get_ports {watch}]
set_output_delay 8.0000 -clock [get_clocks {clk_ref4}] -max -add_delay [get_ports {watch}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {clk_ref4}]\
    -to [get_clocks {clk_fb4}] 13.5000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {clk_fb4}]\
    -to [get_clocks {clk_ref4}] 13.5000
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {pair_error}]\
           [get_ports {rst_n}]\
           [get_ports {start}]\
           [get_ports {target_code[0]}]\
           [get_ports {target_code[1]}]\
           [get_ports {target_code[2]}]\
           [get_ports {target_code[3]}]\
           [get_ports {target_code[4]}]] 4.0000
set_false_path -hold\
    -from [get_clocks {clk_ref4}]\
    -to [get_clocks {clk_fb4}]
set_false_path -hold\
    -from [get_clocks {clk_fb4}]\
    -to [get_clocks {clk_ref4}]
set_false_path -hold\
    -from [list [get_ports {pair_error}]\
           [get_ports {rst_n}]\
           [get_ports {start}]\
           [get_ports {target_code[0]}]\
           [get_ports {target_code[1]}]\
           [get_ports {target_code[2]}]\
           [get_ports {target_code[3]}]\
           [get_ports {target_code[4]}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {cal_fail}]
set_load -pin_load 0.0200 [get_ports {enable}]
set_load -pin_load 0.0200 [get_ports {locked}]
set_load -pin_load 0.0200 [get_ports {preset}]
set_load -pin_load 0.0200 [get_ports {watch}]
set_load -pin_load 0.0200 [get_ports {band[2]}]
set_load -pin_load 0.0200 [get_ports {band[1]}]
set_load -pin_load 0.0200 [get_ports {band[0]}]
set_load -pin_load 0.0200 [get_ports {code[4]}]
set_load -pin_load 0.0200 [get_ports {code[3]}]
set_load -pin_load 0.0200 [get_ports {code[2]}]
set_load -pin_load 0.0200 [get_ports {code[1]}]
set_load -pin_load 0.0200 [get_ports {code[0]}]
set_load -pin_load 0.0200 [get_ports {icp_scale[2]}]
set_load -pin_load 0.0200 [get_ports {icp_scale[1]}]
set_load -pin_load 0.0200 [get_ports {icp_scale[0]}]
set_load -pin_load 0.0200 [get_ports {preset_sel[2]}]
set_load -pin_load 0.0200 [get_ports {preset_sel[1]}]
set_load -pin_load 0.0200 [get_ports {preset_sel[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk_fb4}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk_ref4}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pair_error}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target_code[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target_code[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target_code[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target_code[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target_code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
