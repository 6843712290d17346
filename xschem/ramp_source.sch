v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=TRIM0}
C {devices/ipin.sym} -200 150 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -200 210 0 0 {name=p8 lab=TRIM3}
C {devices/ipin.sym} -200 240 0 0 {name=p9 lab=TRIM4}
C {devices/ipin.sym} -200 270 0 0 {name=p10 lab=TRIM5}
C {devices/ipin.sym} -200 300 0 0 {name=p11 lab=TRIM6}
C {devices/ipin.sym} -200 330 0 0 {name=p12 lab=TRIM7}
C {devices/ipin.sym} -200 360 0 0 {name=p13 lab=RUN}
C {devices/iopin.sym} -200 390 0 0 {name=p14 lab=TAP0}
C {devices/iopin.sym} -200 400 0 0 {name=p16 lab=SUM}
C {devices/ipin.sym} -200 410 0 0 {name=p17 lab=FB}
C {devices/opin.sym} -200 420 0 0 {name=p15 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bias line reference, 4 uA} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {local PMOS bias} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M4 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {10 uA tail} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M5 W=360 L=0.5 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {180 uA, sources the string current and leaves the second stage 60 uA or more at ff_hot. Stays saturated at TOP = 1.40 V and 1.62 V supply} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=tail}
T {lvt: pfet_01v8 needs 1.0 V gate drive at 0.4 V in} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=M7 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l26 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l27 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=M8 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l29 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M9 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 180 220 0 0 {name=l34 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 220 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 220 0 0 {name=M10 W=140 L=2 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 190 0 0 {name=l37 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 440 220 0 0 {name=l38 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 480 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {second stage, same current density as the loads at 70 uA} 490 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R1 W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 190 0 0 {name=l41 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 720 250 0 0 {name=l42 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 700 220 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {nulling resistor, about 3 kOhm, keeps the zero in the left half plane at ff_hot} 750 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 220 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l44 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 980 250 0 0 {name=l45 sig_type=std_logic lab=TOP}
T {Miller capacitor} 1010 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 220 0 0 {name=C2 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l46 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l47 sig_type=std_logic lab=TOP}
T {integrating capacitor, 4 x 4.0 pF. 16 pF keeps the hold recovery through the string near 120 ns} 1270 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 220 0 0 {name=C3 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l48 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l49 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 220 0 0 {name=C4 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 190 0 0 {name=l50 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l51 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 220 0 0 {name=C5 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l52 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l53 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M11 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l54 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 180 440 0 0 {name=l55 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 470 0 0 {name=l56 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 220 440 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {hold switch, about 60 Ohm} 230 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 440 0 0 {name=M12 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 410 0 0 {name=l58 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 440 440 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 480 470 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 440 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {4 uA into the upper DAC line, same device as the reference} 490 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=M13 W=2 L=4 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 470 0 0 {name=l63 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 700 440 0 0 {name=l64 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 740 440 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {DAC unit W=2 L=4, copies by m. 25 units, unit H = 160 nA, so the H/16 bits stay well above switch leakage at 85 C} 750 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=M14 W=2 L=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l67 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 960 440 0 0 {name=l68 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {fixed base of 32 H, code 128 adds 8 H, so the trim spans about 20% each way} 1010 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 440 0 0 {name=M15 W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l71 sig_type=std_logic lab=copyb}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l72 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {2 H to the lower line} 1270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M16 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l74 sig_type=std_logic lab=copyb}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l75 sig_type=std_logic lab=copyb}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 440 0 0 {name=M17 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l78 sig_type=std_logic lab=lineb}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l79 sig_type=std_logic lab=copyb}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 440 0 0 {name=M18 W=2 L=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 410 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l83 sig_type=std_logic lab=lineb}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l84 sig_type=std_logic lab=lineb}
C {devices/lab_pin.sym} 2040 440 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {32 units, unit H/16} 2050 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=M19 W=2 L=16 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l86 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 180 660 0 0 {name=l87 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 220 690 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 660 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {DAC sum, about 1.56 uA} 230 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 660 0 0 {name=M20 W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 630 0 0 {name=l90 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 440 660 0 0 {name=l91 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 480 690 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 660 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {1:40 in identical units, ramp current about 0.156 uA. The one sink unit sets the slope, so the units are long and wide for area and a lower gm/Id: about 1% of slope sigma, against 4.6% at W=1 L=4} 490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l94 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 700 660 0 0 {name=l95 sig_type=std_logic lab=run_on}
C {devices/lab_pin.sym} 740 690 0 0 {name=l96 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 740 660 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {steering to the summing node} 750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 660 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 660 0 0 {name=l99 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l100 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {steering to the dump in hold} 1010 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 660 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l103 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l104 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {RUN driver} 1270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l106 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l107 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 660 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 690 0 0 {name=l111 sig_type=std_logic lab=run_on}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l112 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 660 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l114 sig_type=std_logic lab=run_on}
C {devices/lab_pin.sym} 2000 660 0 0 {name=l115 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2040 690 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 660 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=M27 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 910 0 0 {name=l119 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 180 880 0 0 {name=l120 sig_type=std_logic lab=lineb}
C {devices/lab_pin.sym} 220 880 0 0 {name=l121 sig_type=std_logic lab=VDD}
T {bit 0, 1 units of H/16} 230 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 880 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 850 0 0 {name=l122 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 480 910 0 0 {name=l123 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 440 880 0 0 {name=l124 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} 480 880 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 910 0 0 {name=l127 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} 700 880 0 0 {name=l128 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 740 880 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 880 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l130 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} 960 880 0 0 {name=l131 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 880 0 0 {name=M31 W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l135 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l136 sig_type=std_logic lab=lineb}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l137 sig_type=std_logic lab=VDD}
T {bit 1, 2 units of H/16} 1270 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l138 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l139 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l140 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 880 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 910 0 0 {name=l143 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 1740 880 0 0 {name=l144 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 880 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 850 0 0 {name=l146 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 2000 880 0 0 {name=l147 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 2040 910 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 880 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M35 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l151 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l152 sig_type=std_logic lab=lineb}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l153 sig_type=std_logic lab=VDD}
T {bit 2, 4 units of H/16} 230 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1100 0 0 {name=M36 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l154 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l155 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l156 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l159 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l160 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l162 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l163 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1100 0 0 {name=M39 W=2 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l167 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l168 sig_type=std_logic lab=lineb}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l169 sig_type=std_logic lab=VDD}
T {bit 3, 8 units of H/16} 1270 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l170 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l171 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l172 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1100 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1070 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l175 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l176 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1100 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1070 0 0 {name=l178 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 2000 1100 0 0 {name=l179 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2040 1130 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 1100 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=M43 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l183 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l184 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l185 sig_type=std_logic lab=VDD}
T {bit 4, 1 units of H} 230 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1320 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1290 0 0 {name=l186 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l187 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l188 sig_type=std_logic lab=trim4_n}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1290 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l191 sig_type=std_logic lab=trim4_n}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l192 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 740 1320 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1320 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l194 sig_type=std_logic lab=trim4_n}
C {devices/lab_pin.sym} 960 1320 0 0 {name=l195 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1320 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1320 0 0 {name=M47 W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1290 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 1350 0 0 {name=l199 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l200 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 1260 1320 0 0 {name=l201 sig_type=std_logic lab=VDD}
T {bit 5, 2 units of H} 1270 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1320 0 0 {name=M48 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1290 0 0 {name=l202 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 1520 1350 0 0 {name=l203 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l204 sig_type=std_logic lab=trim5_n}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1320 0 0 {name=M49 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1290 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l207 sig_type=std_logic lab=trim5_n}
C {devices/lab_pin.sym} 1740 1320 0 0 {name=l208 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1320 0 0 {name=M50 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1290 0 0 {name=l210 sig_type=std_logic lab=trim5_n}
C {devices/lab_pin.sym} 2000 1320 0 0 {name=l211 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 2040 1350 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 1320 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=M51 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1510 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l215 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l216 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 220 1540 0 0 {name=l217 sig_type=std_logic lab=VDD}
T {bit 6, 4 units of H} 230 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1540 0 0 {name=M52 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1510 0 0 {name=l218 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l219 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l220 sig_type=std_logic lab=trim6_n}
C {devices/lab_pin.sym} 480 1540 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1540 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1510 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l223 sig_type=std_logic lab=trim6_n}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l224 sig_type=std_logic lab=TRIM6}
C {devices/lab_pin.sym} 740 1540 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1540 0 0 {name=M54 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1510 0 0 {name=l226 sig_type=std_logic lab=trim6_n}
C {devices/lab_pin.sym} 960 1540 0 0 {name=l227 sig_type=std_logic lab=TRIM6}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1540 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1540 0 0 {name=M55 W=2 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1510 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l231 sig_type=std_logic lab=bit7}
C {devices/lab_pin.sym} 1220 1540 0 0 {name=l232 sig_type=std_logic lab=linea}
C {devices/lab_pin.sym} 1260 1540 0 0 {name=l233 sig_type=std_logic lab=VDD}
T {bit 7, 8 units of H} 1270 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1540 0 0 {name=M56 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1510 0 0 {name=l234 sig_type=std_logic lab=bit7}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l235 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l236 sig_type=std_logic lab=trim7_n}
C {devices/lab_pin.sym} 1520 1540 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1540 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1510 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1570 0 0 {name=l239 sig_type=std_logic lab=trim7_n}
C {devices/lab_pin.sym} 1740 1540 0 0 {name=l240 sig_type=std_logic lab=TRIM7}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1540 0 0 {name=M58 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1510 0 0 {name=l242 sig_type=std_logic lab=trim7_n}
C {devices/lab_pin.sym} 2000 1540 0 0 {name=l243 sig_type=std_logic lab=TRIM7}
C {devices/lab_pin.sym} 2040 1570 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 1540 0 0 {name=l245 sig_type=std_logic lab=VSS}
