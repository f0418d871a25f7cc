current_design jujora_digital
create_clock -name pclk -period 100.0000 [get_ports {pclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
