* column as extracted, flat, with the input pair drawn as halves
.subckt column VDD VSS VREF PIX X OUT
X0 x2_tail X x2_out_x x2_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 x2_out_r VREF x2_tail x2_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X2 X x2_az_on VREF VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X3 x2_out_x X x2_tail x2_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X4 X PIX sky130_fd_pr__cap_mim_m3_1 l=4.93 w=4.93
X5 x2_latch_x x2_gain_x sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 x2_gain_r x2_latch_r sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 X x2_out_x 6.7e-16
.ends
