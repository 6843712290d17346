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
L 4 -100 280 100 280 {}
L 4 -100 -20 -100 280 {}
L 4 100 -20 100 280 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 -120 180 -100 180 {}
L 4 -120 200 -100 200 {}
L 4 -120 220 -100 220 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=PIX dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=RAMP0 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=RAMP1 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=RAMP2 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=RAMP3 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=SEL0 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=SEL1 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=SEL2 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=SEL3 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=RSEL dir=inout}
B 5 -122.5 237.5 -117.5 242.5 {name=X dir=inout}
T {VDD} -95 -6 0 0 0.2 0.2 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
T {PIX} -95 34 0 0 0.2 0.2 {}
T {RAMP0} -95 54 0 0 0.2 0.2 {}
T {RAMP1} -95 74 0 0 0.2 0.2 {}
T {RAMP2} -95 94 0 0 0.2 0.2 {}
T {RAMP3} -95 114 0 0 0.2 0.2 {}
T {SEL0} -95 134 0 0 0.2 0.2 {}
T {SEL1} -95 154 0 0 0.2 0.2 {}
T {SEL2} -95 174 0 0 0.2 0.2 {}
T {SEL3} -95 194 0 0 0.2 0.2 {}
T {RSEL} -95 214 0 0 0.2 0.2 {}
T {X} -95 234 0 0 0.2 0.2 {}
T {@symname} -60 262 0 0 0.25 0.25 {}
T {@name} -60 -38 0 0 0.25 0.25 {}
