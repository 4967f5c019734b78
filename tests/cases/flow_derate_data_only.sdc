set_timing_derate -data -early 0.9500
set_timing_derate -data -late 1.0500
