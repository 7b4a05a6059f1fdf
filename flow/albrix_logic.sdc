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
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {dec[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# DEC comes 0.1 to 1.0 ns after CLKD
# The window was measured against CLKD at the logic's clk pin, so the delays
# count from the port and the tree's latency is not added.
set_input_delay -clock clkd -max 1.0 [get_ports {dec[*]}]
set_input_delay -clock clkd -min 0.1 [get_ports {dec[*]}]

# The reset may be released at any phase of CLKD and is synchronised inside
# the logic, so it gets a bound of one period and no hold or removal check.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs are taken at the next CLKD edge, 0.5 ns left for the wiring outside
set_output_delay -clock clkd -max 0.5 [all_outputs]
set_output_delay -clock clkd -min 0.0 [all_outputs]

# The search skips the first evaluation after a trim changes and votes on the
# next three, and the first code after CALEN falls is dropped before CAL_DONE,
# so trim, cal_en and ladder_en have two periods to reach the comparators.
# cal_sat is read with CAL_DONE, which rises four cycles after it settles.
set_multicycle_path -setup 2 -to [get_ports {trim[*] cal_en ladder_en cal_sat}]
set_multicycle_path -hold 1 -to [get_ports {trim[*] cal_en ladder_en cal_sat}]
