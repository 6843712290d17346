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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {4 uA from the bias line} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M8 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {local PMOS bias} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M9 W=40 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {20 uA tail, weak inversion for headroom at 0.9 V in} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M1 W=240 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=tail}
T {lvt: pfet_01v8 needs 1.0 V gate drive. 960 um2, 0.50 mV pair sigma, short L for gm over Cgs} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=M2 W=240 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M3 W=24 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {weak inversion, keeps the pair drains low} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M4 W=24 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l25 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=M5 W=130 L=0.5 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {second stage, same current density as the loads} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=M6 W=224 L=0.5 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 250 0 0 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 220 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 220 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {112 uA, sets the output pole on the 20 pF bus} 230 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 220 0 0 {name=R1 W=1.41 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 190 0 0 {name=l37 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 460 250 0 0 {name=l38 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 440 220 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {nulling resistor, about 5 kOhm, puts the zero below the output pole at ff_hot} 490 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 220 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l40 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 720 250 0 0 {name=l41 sig_type=std_logic lab=OUT}
T {Miller capacitor} 750 260 0 0 0.2 0.2 {}
