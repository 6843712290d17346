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
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R4 W=5.73 L=130.9 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l10 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {a copy of a segment's three strips, so with 5/8 VREF across it the step is 5/8 VREF whatever the sheet resistance. A noise voltage on REPLICA reaches RAMP0 three times over} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M1 W=400 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l13 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l15 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sink device, its gate driven so that REPLICA holds 5/8 VREF. 0.15 V across it at TAP0 = 0.4 V} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 220 0 0 {name=R5 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 190 0 0 {name=l17 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 200 250 0 0 {name=l18 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 180 220 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {5/8 VREF, three 30 kOhm strips over five. 1.6 uA from VREF, so the bench's 100 Ohm source moves the step by 0.1 mV} 230 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 220 0 0 {name=R6 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 190 0 0 {name=l20 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 460 250 0 0 {name=l21 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 440 220 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R7 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 190 0 0 {name=l23 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 720 250 0 0 {name=l24 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 700 220 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 220 0 0 {name=R8 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 190 0 0 {name=l26 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 980 250 0 0 {name=l27 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 960 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=R9 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=l29 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l30 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 180 440 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 440 0 0 {name=R10 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 410 0 0 {name=l32 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 460 470 0 0 {name=l33 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 440 440 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 440 0 0 {name=R11 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 410 0 0 {name=l35 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 720 470 0 0 {name=l36 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 700 440 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 440 0 0 {name=R12 W=1.41 L=130.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 410 0 0 {name=l38 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 980 470 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 440 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 660 0 0 {name=C1 model=cap_mim_m3_1 W=61.2 L=61.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 630 0 0 {name=l41 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 200 690 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {about 30 pF, 1.7 us with the divider. Its kT/C is the divider's share of the string current's noise, and it keeps kicks on VREF out} 230 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 660 0 0 {name=M2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 630 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 660 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 480 690 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 660 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {8 uA from the bias line, so the tail copies it only five times} 490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M3 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 660 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 690 0 0 {name=l49 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 660 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {local PMOS bias} 750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 660 0 0 {name=M4 W=160 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 660 0 0 {name=l52 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {about 44 uA tail, wide for headroom at 1.62 V and -20 C. The current sets the pair's noise and a loop fast enough to hold the sink through TAP0's return after each sweep} 1010 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 660 0 0 {name=M5 W=160 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l56 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l57 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l58 sig_type=std_logic lab=tail}
T {standard PMOS, not lvt, so that the output reaches the sink gate at 0.84 to 0.94 V. Wells on the source} 1270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 660 0 0 {name=M6 W=160 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l60 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l61 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l62 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M7 W=28 L=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l63 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 180 880 0 0 {name=l64 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 910 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 880 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {long loads, low gm against the pair. At this size the mirror node sits within 0.1 V of the gate node at every corner, so the pair's systematic offset stays under 0.2 mV} 230 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 880 0 0 {name=M8 W=28 L=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 850 0 0 {name=l67 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 440 880 0 0 {name=l68 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 480 910 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 880 0 0 {name=l70 sig_type=std_logic lab=VSS}
