create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# COMPARATORS AND RESET
# At ss_cold the channel bench's judged line puts each comparator output at most 38.9 ns
# after its strobe edge, and the same line with its levels 1.5 LSB beside every boundary
# 43.5 ns. The outputs hold for 2 ns after it. Each output is sampled half a count after
# the strobe, and a level nearer a comparator's threshold decides later still, into what
# is left of that half count.
set inputs [get_ports {cmp[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max 44 $inputs
set_input_delay -clock clk -min 2 $inputs

# ANALOG DRIVERS
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
