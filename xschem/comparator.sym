v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 100 0 120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=IBIAS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VREF dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=X dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=AZ dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=AZO dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=EQ dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=CLK dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=CMP dir=out}
T {VDD} -95 -6 0 0 0.2 0.2 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
T {IBIAS} -95 34 0 0 0.2 0.2 {}
T {VREF} -95 54 0 0 0.2 0.2 {}
T {X} -95 74 0 0 0.2 0.2 {}
T {AZ} -95 94 0 0 0.2 0.2 {}
T {AZO} -95 114 0 0 0.2 0.2 {}
T {EQ} -95 134 0 0 0.2 0.2 {}
T {CLK} -95 154 0 0 0.2 0.2 {}
T {CMP} 95 -6 0 1 0.2 0.2 {}
T {@symname} -60 182 0 0 0.25 0.25 {}
T {@name} -60 -38 0 0 0.25 0.25 {}
