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
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=TOP}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=TAP0}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=TAP1}
C {devices/iopin.sym} -200 210 0 0 {name=p8 lab=TAP2}
C {devices/iopin.sym} -200 240 0 0 {name=p9 lab=REPLICA}
C {devices/ipin.sym} -200 270 0 0 {name=p10 lab=SENSE}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {2.5 kOhm segment, three 7.5 kOhm strips in parallel for 0.04 % matching} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R2 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l4 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 460 30 0 0 {name=l5 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R4 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l10 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {replica, 16 strips = 120 kOhm, 3.33 uA} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=R5 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l13 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l14 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R6 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=R7 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l19 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l20 sig_type=std_logic lab=rep4}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=R8 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=rep4}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=rep5}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 220 0 0 {name=R9 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 190 0 0 {name=l25 sig_type=std_logic lab=rep5}
C {devices/lab_pin.sym} 200 250 0 0 {name=l26 sig_type=std_logic lab=rep6}
C {devices/lab_pin.sym} 180 220 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 220 0 0 {name=R10 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 190 0 0 {name=l28 sig_type=std_logic lab=rep6}
C {devices/lab_pin.sym} 460 250 0 0 {name=l29 sig_type=std_logic lab=rep7}
C {devices/lab_pin.sym} 440 220 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R11 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 190 0 0 {name=l31 sig_type=std_logic lab=rep7}
C {devices/lab_pin.sym} 720 250 0 0 {name=l32 sig_type=std_logic lab=rep8}
C {devices/lab_pin.sym} 700 220 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 220 0 0 {name=R12 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 190 0 0 {name=l34 sig_type=std_logic lab=rep8}
C {devices/lab_pin.sym} 980 250 0 0 {name=l35 sig_type=std_logic lab=rep9}
C {devices/lab_pin.sym} 960 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 220 0 0 {name=R13 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l37 sig_type=std_logic lab=rep9}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l38 sig_type=std_logic lab=rep10}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 220 0 0 {name=R14 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l40 sig_type=std_logic lab=rep10}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l41 sig_type=std_logic lab=rep11}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 220 0 0 {name=R15 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 190 0 0 {name=l43 sig_type=std_logic lab=rep11}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l44 sig_type=std_logic lab=rep12}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 220 0 0 {name=R16 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l46 sig_type=std_logic lab=rep12}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l47 sig_type=std_logic lab=rep13}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=R17 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=l49 sig_type=std_logic lab=rep13}
C {devices/lab_pin.sym} 200 470 0 0 {name=l50 sig_type=std_logic lab=rep14}
C {devices/lab_pin.sym} 180 440 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 440 0 0 {name=R18 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 410 0 0 {name=l52 sig_type=std_logic lab=rep14}
C {devices/lab_pin.sym} 460 470 0 0 {name=l53 sig_type=std_logic lab=rep15}
C {devices/lab_pin.sym} 440 440 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 440 0 0 {name=R19 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 410 0 0 {name=l55 sig_type=std_logic lab=rep15}
C {devices/lab_pin.sym} 720 470 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 440 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 440 0 0 {name=M1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l58 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 440 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {2 uA from the bias line} 1010 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 440 0 0 {name=M2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l63 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l64 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {local PMOS bias} 1270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=M3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l68 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {2 uA amplifier tail} 1530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 440 0 0 {name=M4 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l70 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l71 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l72 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l73 sig_type=std_logic lab=tail}
T {lvt pair for headroom at 0.4 V in. Narrow and long, so its tail sits high enough for the control node at 1.98 V supply. Small, because its gate capacitance on the 120 kOhm replica slows recovery. Offset moves only the step, which the trim follows} 1790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 440 0 0 {name=M5 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 410 0 0 {name=l74 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l75 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l76 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2040 440 0 0 {name=l77 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po.sym} 200 660 0 0 {name=R20 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l78 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 200 690 0 0 {name=l79 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 180 660 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {VREF filter, about 50 kOhm} 230 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 660 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 0 {name=l81 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 460 690 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {about 2 pF, keeps kicks on VREF out of the string current} 490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M6 W=32 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l83 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 700 660 0 0 {name=l84 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 740 690 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 660 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {long mirror for gain, because the control node sits far from the diode voltage} 750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 660 0 0 {name=M7 W=32 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l87 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 960 660 0 0 {name=l88 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 660 0 0 {name=M8 W=70 L=15 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l93 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {compensation, about 7 pF} 1270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 660 0 0 {name=M9 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l96 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l97 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {about 0.4 V overdrive, so the control node stays inside the amplifier range from 1.62 V to 1.98 V supply} 1530 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 660 0 0 {name=M10 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 690 0 0 {name=l100 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l101 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {3 x 3.33 uA to the sink mirror} 1790 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 660 0 0 {name=M11 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 690 0 0 {name=l104 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 2000 660 0 0 {name=l105 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 2040 660 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=M12 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 910 0 0 {name=l108 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 180 880 0 0 {name=l109 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 220 880 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 880 0 0 {name=M13 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 850 0 0 {name=l111 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 440 880 0 0 {name=l112 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 480 910 0 0 {name=l113 sig_type=std_logic lab=sinkmid}
C {devices/lab_pin.sym} 480 880 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=M14 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 0 {name=l115 sig_type=std_logic lab=sinkmid}
C {devices/lab_pin.sym} 700 880 0 0 {name=l116 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 740 910 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 880 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {10 uA, 1:10 to the string sink} 750 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 880 0 0 {name=M15 W=200 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l119 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 960 880 0 0 {name=l120 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l121 sig_type=std_logic lab=outmid}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {cascode, keeps 0.4 V headroom at TAP0} 1010 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 880 0 0 {name=M16 W=200 L=2 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l123 sig_type=std_logic lab=outmid}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l124 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {100 uA string sink} 1270 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=M17 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l128 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l129 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 880 0 0 {name=M18 W=1.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l131 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1740 880 0 0 {name=l132 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1780 910 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {cascode bias, strong inversion, low enough that the sink cascode stays saturated at TAP0 = 0.4 V and 85 C} 1790 920 0 0 0.2 0.2 {}
