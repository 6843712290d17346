v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -200 105 0 0 {name=p6 lab=FB}
C {devices/opin.sym} -200 120 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M9 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {20 uA tail} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M1 W=80 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {320 um2, 0.27 mV pair sigma, weak inversion keeps the tail above 0.3 V} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2 W=80 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M3 W=100 L=3 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {lvt loads keep the pair saturated at 1.40 V in and 1.62 V supply} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=M4 W=100 L=3 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M5 W=100 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {second stage, same gate voltage as the loads} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M6 W=112 L=2 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {112 uA, sets the output pole on the 20 pF bus} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=R1 W=1.41 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l29 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l30 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {nulling resistor, about 7 kOhm, puts the zero below the output pole at ff_hot} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 220 0 0 {name=C1 model=cap_mim_m3_1 W=51 L=51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 0 {name=l32 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 200 250 0 0 {name=l33 sig_type=std_logic lab=OUT}
T {Miller capacitor} 230 260 0 0 0.2 0.2 {}
