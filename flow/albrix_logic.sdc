# albrix_logic: CLKD at 500 MHz
current_design albrix_logic

set period 2.0
create_clock -name clkd -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clkd]
set_clock_uncertainty -hold 0.05 [get_clocks clkd]
set_clock_transition 0.10 [get_clocks clkd]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set data_inputs [get_ports {dec[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# DEC and the reset come 0.1 to 1.0 ns after CLKD
# The window was measured against CLKD at the logic's clk pin, so the delays
# count from the port and the tree's latency is not added.
set_input_delay -clock clkd -max 1.0 $data_inputs
set_input_delay -clock clkd -min 0.1 $data_inputs

# outputs are taken at the next CLKD edge, 0.5 ns left for the wiring outside
set_output_delay -clock clkd -max 0.5 [all_outputs]
set_output_delay -clock clkd -min 0.0 [all_outputs]
