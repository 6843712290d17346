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
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=PIX}
C {devices/ipin.sym} 40 140 0 0 {name=p6 lab=RAMP0}
C {devices/ipin.sym} 40 160 0 0 {name=p7 lab=RAMP1}
C {devices/ipin.sym} 40 180 0 0 {name=p8 lab=RAMP2}
C {devices/ipin.sym} 40 200 0 0 {name=p9 lab=RAMP3}
C {devices/ipin.sym} 40 220 0 0 {name=p10 lab=SEL0}
C {devices/ipin.sym} 40 240 0 0 {name=p11 lab=SEL1}
C {devices/ipin.sym} 40 260 0 0 {name=p12 lab=SEL2}
C {devices/ipin.sym} 40 280 0 0 {name=p13 lab=SEL3}
C {devices/ipin.sym} 40 300 0 0 {name=p14 lab=AZ}
C {devices/ipin.sym} 40 320 0 0 {name=p15 lab=AZO}
C {devices/ipin.sym} 40 340 0 0 {name=p16 lab=EQ}
C {devices/ipin.sym} 40 360 0 0 {name=p17 lab=CLK}
C {devices/opin.sym} 40 380 0 0 {name=p18 lab=CMP}
C {devices/iopin.sym} 40 400 0 0 {name=p19 lab=X}
C {devices/iopin.sym} 40 420 0 0 {name=p20 lab=RSEL}
C {column_input.sym} 400 100 0 0 {name=x1}
C {devices/lab_pin.sym} 280 100 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 280 120 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 140 0 0 {name=l23 lab=PIX}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 lab=RAMP0}
C {devices/lab_pin.sym} 280 180 0 0 {name=l25 lab=RAMP1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=RAMP2}
C {devices/lab_pin.sym} 280 220 0 0 {name=l27 lab=RAMP3}
C {devices/lab_pin.sym} 280 240 0 0 {name=l28 lab=SEL0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l29 lab=SEL1}
C {devices/lab_pin.sym} 280 280 0 0 {name=l30 lab=SEL2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l31 lab=SEL3}
C {devices/lab_pin.sym} 280 320 0 0 {name=l32 lab=RSEL}
C {devices/lab_pin.sym} 280 340 0 0 {name=l33 lab=X}
C {comparator.sym} 800 100 0 0 {name=x2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 680 120 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 680 140 0 0 {name=l36 lab=IBIAS}
C {devices/lab_pin.sym} 680 160 0 0 {name=l37 lab=VREF}
C {devices/lab_pin.sym} 680 180 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=l39 lab=AZ}
C {devices/lab_pin.sym} 680 220 0 0 {name=l40 lab=AZO}
C {devices/lab_pin.sym} 680 240 0 0 {name=l41 lab=EQ}
C {devices/lab_pin.sym} 680 260 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 920 100 2 0 {name=l43 lab=CMP}
