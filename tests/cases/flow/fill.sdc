set_load -pin_load 0.0100 [get_ports {valid}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
