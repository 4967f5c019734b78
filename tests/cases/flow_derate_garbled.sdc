set_timing_derate -early zero
set_timing_derate -late 1.0500
