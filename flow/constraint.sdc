create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# COMPARATORS AND RESET
# The comparator latches settle within 20 ns of the strobe edge and hold their
# output for 2 ns after it, and each output is sampled half a count later.
set inputs [get_ports {cmp[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 2 $inputs

# ANALOG DRIVERS
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
