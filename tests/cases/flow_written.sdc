# derates as OpenROAD's write_sdc leaves them
create_clock -name clkd -period 2.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
