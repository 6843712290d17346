v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=PIX}
C {devices/ipin.sym} 40 100 0 0 {name=p4 lab=RAMP0}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=RAMP1}
C {devices/ipin.sym} 40 140 0 0 {name=p6 lab=RAMP2}
C {devices/ipin.sym} 40 160 0 0 {name=p7 lab=RAMP3}
C {devices/ipin.sym} 40 180 0 0 {name=p8 lab=SEL0}
C {devices/ipin.sym} 40 200 0 0 {name=p9 lab=SEL1}
C {devices/ipin.sym} 40 220 0 0 {name=p10 lab=SEL2}
C {devices/ipin.sym} 40 240 0 0 {name=p11 lab=SEL3}
C {devices/iopin.sym} 40 260 0 0 {name=p12 lab=RSEL}
C {devices/iopin.sym} 40 280 0 0 {name=p13 lab=X}
T {COUPLING CAPACITORS} 200 120 0 0 0.2 0.2 {}
T {lvt pass devices, on at mid-rail with 1.62 V at -20 C} 1180 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=4.93 L=4.93 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 2 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 200 230 2 0 {name=l15 lab=PIX}
T {C_P, four 52 fF units interleaved with C_R, top plate on X} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=C2 model=cap_mim_m3_1 W=4.93 L=4.93 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 2 0 {name=l16 lab=X}
C {devices/lab_pin.sym} 460 230 2 0 {name=l17 lab=RSEL}
T {C_R, four units common-centroid with C_P} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP0A
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 2 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 220 430 2 0 {name=l19 lab=sel_b0}
C {devices/lab_pin.sym} 180 400 0 0 {name=l20 lab=SEL0}
C {devices/lab_pin.sym} 220 400 2 0 {name=l21 lab=VDD}
T {long pull-down, late turn-on of the pfet gate} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MN0A
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 370 2 0 {name=l22 lab=sel_b0}
C {devices/lab_pin.sym} 480 430 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 440 400 0 0 {name=l24 lab=SEL0}
C {devices/lab_pin.sym} 480 400 2 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MP0B
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 370 2 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 740 430 2 0 {name=l27 lab=sel_on0}
C {devices/lab_pin.sym} 700 400 0 0 {name=l28 lab=sel_b0}
C {devices/lab_pin.sym} 740 400 2 0 {name=l29 lab=VDD}
T {long pull-up, so the old gate opens before the new one closes} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MN0B
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 370 2 0 {name=l30 lab=sel_on0}
C {devices/lab_pin.sym} 1000 430 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 960 400 0 0 {name=l32 lab=sel_b0}
C {devices/lab_pin.sym} 1000 400 2 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 400 0 0 {name=MN0T
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 370 2 0 {name=l34 lab=RAMP0}
C {devices/lab_pin.sym} 1260 430 2 0 {name=l35 lab=RSEL}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l36 lab=sel_on0}
C {devices/lab_pin.sym} 1260 400 2 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MP0T
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 2 0 {name=l38 lab=RAMP0}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l39 lab=RSEL}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l40 lab=sel_b0}
C {devices/lab_pin.sym} 1520 400 2 0 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MP1A
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 370 2 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1780 430 2 0 {name=l43 lab=sel_b1}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l44 lab=SEL1}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MN1A
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 370 2 0 {name=l46 lab=sel_b1}
C {devices/lab_pin.sym} 2040 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l48 lab=SEL1}
C {devices/lab_pin.sym} 2040 400 2 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP1B
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 2 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 220 630 2 0 {name=l51 lab=sel_on1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l52 lab=sel_b1}
C {devices/lab_pin.sym} 220 600 2 0 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=MN1B
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 570 2 0 {name=l54 lab=sel_on1}
C {devices/lab_pin.sym} 480 630 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 440 600 0 0 {name=l56 lab=sel_b1}
C {devices/lab_pin.sym} 480 600 2 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=MN1T
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 570 2 0 {name=l58 lab=RAMP1}
C {devices/lab_pin.sym} 740 630 2 0 {name=l59 lab=RSEL}
C {devices/lab_pin.sym} 700 600 0 0 {name=l60 lab=sel_on1}
C {devices/lab_pin.sym} 740 600 2 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 600 0 0 {name=MP1T
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 570 2 0 {name=l62 lab=RAMP1}
C {devices/lab_pin.sym} 1000 630 2 0 {name=l63 lab=RSEL}
C {devices/lab_pin.sym} 960 600 0 0 {name=l64 lab=sel_b1}
C {devices/lab_pin.sym} 1000 600 2 0 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MP2A
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 570 2 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1260 630 2 0 {name=l67 lab=sel_b2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l68 lab=SEL2}
C {devices/lab_pin.sym} 1260 600 2 0 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN2A
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l70 lab=sel_b2}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l72 lab=SEL2}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=MP2B
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 570 2 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1780 630 2 0 {name=l75 lab=sel_on2}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l76 lab=sel_b2}
C {devices/lab_pin.sym} 1780 600 2 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MN2B
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 570 2 0 {name=l78 lab=sel_on2}
C {devices/lab_pin.sym} 2040 630 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l80 lab=sel_b2}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MN2T
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 2 0 {name=l82 lab=RAMP2}
C {devices/lab_pin.sym} 220 830 2 0 {name=l83 lab=RSEL}
C {devices/lab_pin.sym} 180 800 0 0 {name=l84 lab=sel_on2}
C {devices/lab_pin.sym} 220 800 2 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 800 0 0 {name=MP2T
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 770 2 0 {name=l86 lab=RAMP2}
C {devices/lab_pin.sym} 480 830 2 0 {name=l87 lab=RSEL}
C {devices/lab_pin.sym} 440 800 0 0 {name=l88 lab=sel_b2}
C {devices/lab_pin.sym} 480 800 2 0 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MP3A
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 770 2 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 740 830 2 0 {name=l91 lab=sel_b3}
C {devices/lab_pin.sym} 700 800 0 0 {name=l92 lab=SEL3}
C {devices/lab_pin.sym} 740 800 2 0 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MN3A
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 770 2 0 {name=l94 lab=sel_b3}
C {devices/lab_pin.sym} 1000 830 2 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 960 800 0 0 {name=l96 lab=SEL3}
C {devices/lab_pin.sym} 1000 800 2 0 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=MP3B
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 770 2 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1260 830 2 0 {name=l99 lab=sel_on3}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l100 lab=sel_b3}
C {devices/lab_pin.sym} 1260 800 2 0 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MN3B
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 770 2 0 {name=l102 lab=sel_on3}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l104 lab=sel_b3}
C {devices/lab_pin.sym} 1520 800 2 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 800 0 0 {name=MN3T
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 770 2 0 {name=l106 lab=RAMP3}
C {devices/lab_pin.sym} 1780 830 2 0 {name=l107 lab=RSEL}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l108 lab=sel_on3}
C {devices/lab_pin.sym} 1780 800 2 0 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 800 0 0 {name=MP3T
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 770 2 0 {name=l110 lab=RAMP3}
C {devices/lab_pin.sym} 2040 830 2 0 {name=l111 lab=RSEL}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l112 lab=sel_b3}
C {devices/lab_pin.sym} 2040 800 2 0 {name=l113 lab=VDD}
