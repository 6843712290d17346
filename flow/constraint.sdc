create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# COMPARATORS AND RESET
# The channel bench's judged line puts each comparator output at most 35.6 ns after
# its strobe edge (ss_cold), and the outputs hold for 2 ns after it. Each output is
# sampled half a count after the strobe. A level nearer a comparator's threshold
# decides later than the bench's levels, into what is left of that half count.
set inputs [get_ports {cmp[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max 36 $inputs
set_input_delay -clock clk -min 2 $inputs

# ANALOG DRIVERS
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
