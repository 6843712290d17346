v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 40 100 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 40 120 0 0 {name=p5 lab=X}
C {devices/ipin.sym} 40 140 0 0 {name=p6 lab=AZ}
C {devices/ipin.sym} 40 160 0 0 {name=p7 lab=AZO}
C {devices/ipin.sym} 40 180 0 0 {name=p8 lab=EQ}
C {devices/ipin.sym} 40 200 0 0 {name=p9 lab=CLK}
C {devices/opin.sym} 40 220 0 0 {name=p10 lab=CMP}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPAZA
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
C {devices/lab_pin.sym} 220 170 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 230 2 0 {name=l12 lab=az_b}
C {devices/lab_pin.sym} 180 200 0 0 {name=l13 lab=AZ}
C {devices/lab_pin.sym} 220 200 2 0 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MNAZA
W=0.42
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
C {devices/lab_pin.sym} 480 170 2 0 {name=l15 lab=az_b}
C {devices/lab_pin.sym} 480 230 2 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l17 lab=AZ}
C {devices/lab_pin.sym} 480 200 2 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPAZB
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
C {devices/lab_pin.sym} 740 170 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 740 230 2 0 {name=l20 lab=az_on}
C {devices/lab_pin.sym} 700 200 0 0 {name=l21 lab=az_b}
C {devices/lab_pin.sym} 740 200 2 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MNAZB
W=0.42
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
C {devices/lab_pin.sym} 1000 170 2 0 {name=l23 lab=az_on}
C {devices/lab_pin.sym} 1000 230 2 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 960 200 0 0 {name=l25 lab=az_b}
C {devices/lab_pin.sym} 1000 200 2 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPAZOA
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
C {devices/lab_pin.sym} 1260 170 2 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1260 230 2 0 {name=l28 lab=azo_b}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l29 lab=AZO}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNAZOA
W=0.42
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
C {devices/lab_pin.sym} 1520 170 2 0 {name=l31 lab=azo_b}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l33 lab=AZO}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MPAZOB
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
C {devices/lab_pin.sym} 1780 170 2 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1780 230 2 0 {name=l36 lab=azo_on}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l37 lab=azo_b}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MNAZOB
W=0.42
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
C {devices/lab_pin.sym} 2040 170 2 0 {name=l39 lab=azo_on}
C {devices/lab_pin.sym} 2040 230 2 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l41 lab=azo_b}
C {devices/lab_pin.sym} 2040 200 2 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPEQA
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
C {devices/lab_pin.sym} 220 370 2 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 220 430 2 0 {name=l44 lab=eq_b}
C {devices/lab_pin.sym} 180 400 0 0 {name=l45 lab=EQ}
C {devices/lab_pin.sym} 220 400 2 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MNEQA
W=0.42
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
C {devices/lab_pin.sym} 480 370 2 0 {name=l47 lab=eq_b}
C {devices/lab_pin.sym} 480 430 2 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 440 400 0 0 {name=l49 lab=EQ}
C {devices/lab_pin.sym} 480 400 2 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MPEQB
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
C {devices/lab_pin.sym} 740 370 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 740 430 2 0 {name=l52 lab=eq_on}
C {devices/lab_pin.sym} 700 400 0 0 {name=l53 lab=eq_b}
C {devices/lab_pin.sym} 740 400 2 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MNEQB
W=0.42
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
C {devices/lab_pin.sym} 1000 370 2 0 {name=l55 lab=eq_on}
C {devices/lab_pin.sym} 1000 430 2 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 960 400 0 0 {name=l57 lab=eq_b}
C {devices/lab_pin.sym} 1000 400 2 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MPCLK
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
C {devices/lab_pin.sym} 1260 370 2 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1260 430 2 0 {name=l60 lab=clk_b}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l61 lab=CLK}
C {devices/lab_pin.sym} 1260 400 2 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNCLK
W=0.42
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
C {devices/lab_pin.sym} 1520 370 2 0 {name=l63 lab=clk_b}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l65 lab=CLK}
C {devices/lab_pin.sym} 1520 400 2 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=MB1
W=0.5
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
C {devices/lab_pin.sym} 1780 370 2 0 {name=l67 lab=pbias}
C {devices/lab_pin.sym} 1780 430 2 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l69 lab=IBIAS}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l70 lab=VSS}
T {1/32 of the IBIAS diode, about 0.125 uA} 1700 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 400 0 0 {name=MB2
W=1
L=4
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
C {devices/lab_pin.sym} 2040 370 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2040 430 2 0 {name=l72 lab=pbias}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l73 lab=pbias}
C {devices/lab_pin.sym} 2040 400 2 0 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MB3
W=1
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 2 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 220 630 2 0 {name=l76 lab=tail}
C {devices/lab_pin.sym} 180 600 0 0 {name=l77 lab=pbias}
C {devices/lab_pin.sym} 220 600 2 0 {name=l78 lab=VDD}
T {tail, 8 x 0.125 uA} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MB4
W=1
L=4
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
C {devices/lab_pin.sym} 480 570 2 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 480 630 2 0 {name=l80 lab=nload}
C {devices/lab_pin.sym} 440 600 0 0 {name=l81 lab=pbias}
C {devices/lab_pin.sym} 480 600 2 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MR1
W=0.42
L=18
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
C {devices/lab_pin.sym} 740 570 2 0 {name=l83 lab=nload}
C {devices/lab_pin.sym} 740 630 2 0 {name=l84 lab=rep1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l85 lab=nload}
C {devices/lab_pin.sym} 740 600 2 0 {name=l86 lab=VSS}
T {replica of the triode loads at 1/4 current, sets their gate} 660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MR2
W=0.42
L=18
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
C {devices/lab_pin.sym} 1000 570 2 0 {name=l87 lab=rep1}
C {devices/lab_pin.sym} 1000 630 2 0 {name=l88 lab=rep2}
C {devices/lab_pin.sym} 960 600 0 0 {name=l89 lab=nload}
C {devices/lab_pin.sym} 1000 600 2 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MR3
W=0.42
L=18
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
C {devices/lab_pin.sym} 1260 570 2 0 {name=l91 lab=rep2}
C {devices/lab_pin.sym} 1260 630 2 0 {name=l92 lab=rep3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l93 lab=nload}
C {devices/lab_pin.sym} 1260 600 2 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MR4
W=0.42
L=18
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
C {devices/lab_pin.sym} 1520 570 2 0 {name=l95 lab=rep3}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l96 lab=rep4}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l97 lab=nload}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MR5
W=0.42
L=18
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
C {devices/lab_pin.sym} 1780 570 2 0 {name=l99 lab=rep4}
C {devices/lab_pin.sym} 1780 630 2 0 {name=l100 lab=rep5}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l101 lab=nload}
C {devices/lab_pin.sym} 1780 600 2 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MR6
W=0.42
L=18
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
C {devices/lab_pin.sym} 2040 570 2 0 {name=l103 lab=rep5}
C {devices/lab_pin.sym} 2040 630 2 0 {name=l104 lab=rep6}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l105 lab=nload}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MR7
W=0.42
L=18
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
C {devices/lab_pin.sym} 220 770 2 0 {name=l107 lab=rep6}
C {devices/lab_pin.sym} 220 830 2 0 {name=l108 lab=rep7}
C {devices/lab_pin.sym} 180 800 0 0 {name=l109 lab=nload}
C {devices/lab_pin.sym} 220 800 2 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=MR8
W=0.42
L=18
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
C {devices/lab_pin.sym} 480 770 2 0 {name=l111 lab=rep7}
C {devices/lab_pin.sym} 480 830 2 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 440 800 0 0 {name=l113 lab=nload}
C {devices/lab_pin.sym} 480 800 2 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=MI1
W=8
L=2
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
C {devices/lab_pin.sym} 740 770 2 0 {name=l115 lab=tail}
C {devices/lab_pin.sym} 740 830 2 0 {name=l116 lab=out_x}
C {devices/lab_pin.sym} 700 800 0 0 {name=l117 lab=X}
C {devices/lab_pin.sym} 740 800 2 0 {name=l118 lab=tail}
T {lvt for headroom at 1.62 V with X at 0.4 V, weak inversion, 0.5 uA} 660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 800 0 0 {name=MI2
W=8
L=2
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
C {devices/lab_pin.sym} 1000 770 2 0 {name=l119 lab=tail}
C {devices/lab_pin.sym} 1000 830 2 0 {name=l120 lab=out_r}
C {devices/lab_pin.sym} 960 800 0 0 {name=l121 lab=VREF}
C {devices/lab_pin.sym} 1000 800 2 0 {name=l122 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MLX1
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
C {devices/lab_pin.sym} 1260 770 2 0 {name=l123 lab=out_x}
C {devices/lab_pin.sym} 1260 830 2 0 {name=l124 lab=load_x1}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l125 lab=nload}
C {devices/lab_pin.sym} 1260 800 2 0 {name=l126 lab=VSS}
T {triode load, sets gain and, with its channel capacitance, tau} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MLX2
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
C {devices/lab_pin.sym} 1520 770 2 0 {name=l127 lab=load_x1}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l128 lab=load_x2}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l129 lab=nload}
C {devices/lab_pin.sym} 1520 800 2 0 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=MLX3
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
C {devices/lab_pin.sym} 1780 770 2 0 {name=l131 lab=load_x2}
C {devices/lab_pin.sym} 1780 830 2 0 {name=l132 lab=load_x3}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l133 lab=nload}
C {devices/lab_pin.sym} 1780 800 2 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=MLX4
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
C {devices/lab_pin.sym} 2040 770 2 0 {name=l135 lab=load_x3}
C {devices/lab_pin.sym} 2040 830 2 0 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l137 lab=nload}
C {devices/lab_pin.sym} 2040 800 2 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MLR1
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
C {devices/lab_pin.sym} 220 970 2 0 {name=l139 lab=out_r}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l140 lab=load_r1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l141 lab=nload}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=MLR2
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
C {devices/lab_pin.sym} 480 970 2 0 {name=l143 lab=load_r1}
C {devices/lab_pin.sym} 480 1030 2 0 {name=l144 lab=load_r2}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l145 lab=nload}
C {devices/lab_pin.sym} 480 1000 2 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MLR3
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
C {devices/lab_pin.sym} 740 970 2 0 {name=l147 lab=load_r2}
C {devices/lab_pin.sym} 740 1030 2 0 {name=l148 lab=load_r3}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l149 lab=nload}
C {devices/lab_pin.sym} 740 1000 2 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=MLR4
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
C {devices/lab_pin.sym} 1000 970 2 0 {name=l151 lab=load_r3}
C {devices/lab_pin.sym} 1000 1030 2 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l153 lab=nload}
C {devices/lab_pin.sym} 1000 1000 2 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MS1
W=0.42
L=1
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
C {devices/lab_pin.sym} 1260 970 2 0 {name=l155 lab=X}
C {devices/lab_pin.sym} 1260 1030 2 0 {name=l156 lab=VREF}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l157 lab=az_on}
C {devices/lab_pin.sym} 1260 1000 2 0 {name=l158 lab=VSS}
T {auto-zero switch, minimum W and long L for leakage} 1180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MS5
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1520 970 2 0 {name=l159 lab=X}
C {devices/lab_pin.sym} 1520 1030 2 0 {name=l160 lab=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l161 lab=az_b}
C {devices/lab_pin.sym} 1520 1000 2 0 {name=l162 lab=VSS}
T {half-size dummy, takes back the switch charge} 1440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MS2
W=0.42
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
C {devices/lab_pin.sym} 1780 970 2 0 {name=l163 lab=out_x}
C {devices/lab_pin.sym} 1780 1030 2 0 {name=l164 lab=out_r}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l165 lab=eq_on}
C {devices/lab_pin.sym} 1780 1000 2 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=MS3
W=0.42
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
C {devices/lab_pin.sym} 2040 970 2 0 {name=l167 lab=in_x}
C {devices/lab_pin.sym} 2040 1030 2 0 {name=l168 lab=VREF}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l169 lab=azo_on}
C {devices/lab_pin.sym} 2040 1000 2 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MS4
W=0.42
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
C {devices/lab_pin.sym} 220 1170 2 0 {name=l171 lab=in_r}
C {devices/lab_pin.sym} 220 1230 2 0 {name=l172 lab=VREF}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l173 lab=azo_on}
C {devices/lab_pin.sym} 220 1200 2 0 {name=l174 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1200 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1170 2 0 {name=l175 lab=in_x}
C {devices/lab_pin.sym} 460 1230 2 0 {name=l176 lab=out_x}
T {offset storage, top plate on the floating latch side} 400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l177 lab=in_r}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l178 lab=out_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1200 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 2 0 {name=l179 lab=out_x}
C {devices/lab_pin.sym} 980 1230 2 0 {name=l180 lab=out_r}
T {sets tau near 0.8 count} 920 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=MT
W=0.42
L=1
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
C {devices/lab_pin.sym} 1260 1170 2 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1260 1230 2 0 {name=l182 lab=lt}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l183 lab=clk_b}
C {devices/lab_pin.sym} 1260 1200 2 0 {name=l184 lab=VDD}
T {weak tail, slows the latch for less kickback} 1180 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MA1
W=3
L=1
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
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l185 lab=lt}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l186 lab=p_x}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l187 lab=in_x}
C {devices/lab_pin.sym} 1520 1200 2 0 {name=l188 lab=VDD}
T {latch input, about 3.4 mV sigma} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=MA2
W=3
L=1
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
C {devices/lab_pin.sym} 1780 1170 2 0 {name=l189 lab=lt}
C {devices/lab_pin.sym} 1780 1230 2 0 {name=l190 lab=p_r}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l191 lab=in_r}
C {devices/lab_pin.sym} 1780 1200 2 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1200 0 0 {name=MC1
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
C {devices/lab_pin.sym} 2040 1170 2 0 {name=l193 lab=p_x}
C {devices/lab_pin.sym} 2040 1230 2 0 {name=l194 lab=s_x}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l195 lab=s_r}
C {devices/lab_pin.sym} 2040 1200 2 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MC2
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
C {devices/lab_pin.sym} 220 1370 2 0 {name=l197 lab=p_r}
C {devices/lab_pin.sym} 220 1430 2 0 {name=l198 lab=s_r}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l199 lab=s_x}
C {devices/lab_pin.sym} 220 1400 2 0 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=MC3
W=0.5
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
C {devices/lab_pin.sym} 480 1370 2 0 {name=l201 lab=s_x}
C {devices/lab_pin.sym} 480 1430 2 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l203 lab=s_r}
C {devices/lab_pin.sym} 480 1400 2 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MC4
W=0.5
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
C {devices/lab_pin.sym} 740 1370 2 0 {name=l205 lab=s_r}
C {devices/lab_pin.sym} 740 1430 2 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l207 lab=s_x}
C {devices/lab_pin.sym} 740 1400 2 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MZ1
W=0.42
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
C {devices/lab_pin.sym} 1000 1370 2 0 {name=l209 lab=s_x}
C {devices/lab_pin.sym} 1000 1430 2 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l211 lab=clk_b}
C {devices/lab_pin.sym} 1000 1400 2 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=MZ2
W=0.42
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
C {devices/lab_pin.sym} 1260 1370 2 0 {name=l213 lab=s_r}
C {devices/lab_pin.sym} 1260 1430 2 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l215 lab=clk_b}
C {devices/lab_pin.sym} 1260 1400 2 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MZ3
W=0.42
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
C {devices/lab_pin.sym} 1520 1370 2 0 {name=l217 lab=p_x}
C {devices/lab_pin.sym} 1520 1430 2 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l219 lab=clk_b}
C {devices/lab_pin.sym} 1520 1400 2 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MZ4
W=0.42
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
C {devices/lab_pin.sym} 1780 1370 2 0 {name=l221 lab=p_r}
C {devices/lab_pin.sym} 1780 1430 2 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l223 lab=clk_b}
C {devices/lab_pin.sym} 1780 1400 2 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1400 0 0 {name=MPQ1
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
C {devices/lab_pin.sym} 2040 1370 2 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 2040 1430 2 0 {name=l226 lab=nor_q}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l227 lab=r_buf}
C {devices/lab_pin.sym} 2040 1400 2 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPQ2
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
C {devices/lab_pin.sym} 220 1570 2 0 {name=l229 lab=nor_q}
C {devices/lab_pin.sym} 220 1630 2 0 {name=l230 lab=hold}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l231 lab=hold_b}
C {devices/lab_pin.sym} 220 1600 2 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 1600 0 0 {name=MNQ1
W=0.42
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
C {devices/lab_pin.sym} 480 1570 2 0 {name=l233 lab=hold}
C {devices/lab_pin.sym} 480 1630 2 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l235 lab=r_buf}
C {devices/lab_pin.sym} 480 1600 2 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=MNQ2
W=0.42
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
C {devices/lab_pin.sym} 740 1570 2 0 {name=l237 lab=hold}
C {devices/lab_pin.sym} 740 1630 2 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l239 lab=hold_b}
C {devices/lab_pin.sym} 740 1600 2 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 1600 0 0 {name=MPQB1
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
C {devices/lab_pin.sym} 1000 1570 2 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 1000 1630 2 0 {name=l242 lab=nor_qb}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l243 lab=x_buf}
C {devices/lab_pin.sym} 1000 1600 2 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=MPQB2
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
C {devices/lab_pin.sym} 1260 1570 2 0 {name=l245 lab=nor_qb}
C {devices/lab_pin.sym} 1260 1630 2 0 {name=l246 lab=hold_b}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l247 lab=hold}
C {devices/lab_pin.sym} 1260 1600 2 0 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MNQB1
W=0.42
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
C {devices/lab_pin.sym} 1520 1570 2 0 {name=l249 lab=hold_b}
C {devices/lab_pin.sym} 1520 1630 2 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l251 lab=x_buf}
C {devices/lab_pin.sym} 1520 1600 2 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1600 0 0 {name=MNQB2
W=0.42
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
C {devices/lab_pin.sym} 1780 1570 2 0 {name=l253 lab=hold_b}
C {devices/lab_pin.sym} 1780 1630 2 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l255 lab=hold}
C {devices/lab_pin.sym} 1780 1600 2 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1600 0 0 {name=MPOUT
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
C {devices/lab_pin.sym} 2040 1570 2 0 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 2040 1630 2 0 {name=l258 lab=CMP}
C {devices/lab_pin.sym} 2000 1600 0 0 {name=l259 lab=hold_b}
C {devices/lab_pin.sym} 2040 1600 2 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MNOUT
W=0.42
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
C {devices/lab_pin.sym} 220 1770 2 0 {name=l261 lab=CMP}
C {devices/lab_pin.sym} 220 1830 2 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l263 lab=hold_b}
C {devices/lab_pin.sym} 220 1800 2 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 1800 0 0 {name=MPBX1
W=0.42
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
C {devices/lab_pin.sym} 480 1770 2 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 480 1830 2 0 {name=l266 lab=x_inv}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l267 lab=s_x}
C {devices/lab_pin.sym} 480 1800 2 0 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=MNBX1
W=0.42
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
C {devices/lab_pin.sym} 740 1770 2 0 {name=l269 lab=x_inv}
C {devices/lab_pin.sym} 740 1830 2 0 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l271 lab=s_x}
C {devices/lab_pin.sym} 740 1800 2 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 1800 0 0 {name=MPBX2
W=0.42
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
C {devices/lab_pin.sym} 1000 1770 2 0 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 1000 1830 2 0 {name=l274 lab=x_buf}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l275 lab=x_inv}
C {devices/lab_pin.sym} 1000 1800 2 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=MNBX2
W=0.42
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
C {devices/lab_pin.sym} 1260 1770 2 0 {name=l277 lab=x_buf}
C {devices/lab_pin.sym} 1260 1830 2 0 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l279 lab=x_inv}
C {devices/lab_pin.sym} 1260 1800 2 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MPBR1
W=0.42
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
C {devices/lab_pin.sym} 1520 1770 2 0 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 1520 1830 2 0 {name=l282 lab=r_inv}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l283 lab=s_r}
C {devices/lab_pin.sym} 1520 1800 2 0 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1800 0 0 {name=MNBR1
W=0.42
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
C {devices/lab_pin.sym} 1780 1770 2 0 {name=l285 lab=r_inv}
C {devices/lab_pin.sym} 1780 1830 2 0 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l287 lab=s_r}
C {devices/lab_pin.sym} 1780 1800 2 0 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1800 0 0 {name=MPBR2
W=0.42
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
C {devices/lab_pin.sym} 2040 1770 2 0 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 2040 1830 2 0 {name=l290 lab=r_buf}
C {devices/lab_pin.sym} 2000 1800 0 0 {name=l291 lab=r_inv}
C {devices/lab_pin.sym} 2040 1800 2 0 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MNBR2
W=0.42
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
C {devices/lab_pin.sym} 220 1970 2 0 {name=l293 lab=r_buf}
C {devices/lab_pin.sym} 220 2030 2 0 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l295 lab=r_inv}
C {devices/lab_pin.sym} 220 2000 2 0 {name=l296 lab=VSS}
T {equal buffers, so the output latch state never loads one side of the regenerating pair} 400 1845 0 0 0.2 0.2 {}
