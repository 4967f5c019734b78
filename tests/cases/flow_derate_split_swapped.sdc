set_timing_derate -net_delay -late 1.0600
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -cell_delay -early 0.9700
