* column as the schematic netlists it, with continuation lines and quoted parameters
.subckt comparator VDD VSS VREF X OUT
XMI1 out_x X tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XMI2 out_r VREF tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
XMS1 X az VREF VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
XMJ1 gain_r in_x tail2 tail2 sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
XC4 latch_x gain_x sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC5 latch_r gain_r sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt column VDD VSS VREF PIX X OUT
x1 VDD VSS PIX X column_input
x2 VDD VSS VREF X OUT comparator
.ends
.subckt column_input VDD VSS PIX X
XC1 X PIX sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93 MF=4 m=4
.ends
