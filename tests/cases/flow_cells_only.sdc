# derates on cell delays only, and one on a single cell
create_clock -name clkd -period 2.0000 [get_ports {clk}]
set_timing_derate -early 0.9000 -cell_delay
set_timing_derate -late 1.1000 -cell_delay
set_timing_derate -late 1.1000 -net_delay [get_cells {u_clock_gate}]
