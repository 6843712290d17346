Oloramp column parameters for the channel model

* One column runs the line timing of doc/line_timing.rst on held buses, with the pixel a few
* LSB from a segment boundary, so that X sits near VREF at the strobes that benches/model.py
* reads. Every run is written out for it: X, the latch inputs (their difference d), the
* output, the pixel and the four buses. benches/model.py writes the runs in place of RUNS, each
* one altering the pixel, select and RAMP2 sources of the run below, then a quiet run for the
* droop of X, and then the operating points and the small-signal runs that give the leakage
* conductance and the small-signal coupling of X. LATCH_X, LATCH_R
* and HOLD_B name the column's inner nets, schematic or extracted. Each alter keeps the
* sample's mismatch, which a reset would also keep but at the cost of reading the netlist again.

* the KLU solver takes about half the solve time of the default one in these transients
.option klu

.param period=100n edge=2n lsb={0.25/256} reset_level=1.4 level=516

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vreference vref_source 0 0.4
rreference vref_source vref 100
ibias vdd ibias 4u
xreference ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* PIXEL MODEL
* source follower with 5 kOhm output resistance on 1 pF, stepping during counts 13 to 15
vpixel pixel_source 0 ac 0 pwl(0 {reset_level} {13*period} {reset_level} {15*period} {reset_level-level*lsb})
rpixel pixel_source pix 5k
cline pix 0 1p

* BUSES
* held at their starts, except where a run lets RAMP2 rise at the generator's slope
vbus0 bus0_source 0 dc 0.40 ac 0
vbus1 bus1_source 0 0.65
vbus2 bus2_source 0 pwl(0 0.90 {30*period} 0.90 {330*period} {0.90+300*lsb})
vbus3 bus3_source 0 1.15
rbus0 bus0_source ramp0 200
rbus1 bus1_source ramp1 200
rbus2 bus2_source ramp2 200
rbus3 bus3_source ramp3 200
cbus0 ramp0 0 2p
cbus1 ramp1 0 2p
cbus2 ramp2 0 2p
cbus3 ramp3 0 2p

* SEQUENCE
* RAMP0 through auto-zero, RAMP2 from 12.5, the bus of the first decision from 21.5 and the
* bus of the second from 27.5; strobes at 21, 27 and every count from 32
vaz az_source 0 pwl(0 {vdd} {8*period} {vdd} {8*period+edge} 0)
vazo azo_source 0 pwl(0 {vdd} {12*period} {vdd} {12*period+edge} 0)
veq eq_source 0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+ {12.5*period} 0 {12.5*period+edge} {vdd} {16.5*period} {vdd} {16.5*period+edge} 0
+ {21.5*period} 0 {21.5*period+edge} {vdd} {22*period} {vdd} {22*period+edge} 0
+ {27.5*period} 0 {27.5*period+edge} {vdd} {28*period} {vdd} {28*period+edge} 0)
vsel0 sel0_source 0 pwl(0 {vdd} {12.5*period} {vdd} {12.5*period+edge} 0)
vsel1 sel1_source 0 0
vsel2 sel2_source 0 pwl(0 0 {12.5*period} 0 {12.5*period+edge} {vdd}
+ {21.5*period} {vdd} {21.5*period+edge} 0 {27.5*period} 0 {27.5*period+edge} {vdd})
vsel3 sel3_source 0 pwl(0 0 {21.5*period} 0 {21.5*period+edge} {vdd} {27.5*period} {vdd} {27.5*period+edge} 0)
vcoarse coarse_strobe 0 pwl(0 0 {21*period} 0 {21*period+edge} {vdd} {21.5*period} {vdd} {21.5*period+edge} 0
+ {27*period} 0 {27*period+edge} {vdd} {27.5*period} {vdd} {27.5*period+edge} 0)
vfine strobe_source coarse_strobe pulse(0 {vdd} {32*period} {edge} {edge} {period/2-edge} {period} 256)
raz az_source az 1k
razo azo_source azo 1k
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k
rsel3 sel3_source sel3 1k
req eq_source eq 1k
rclk strobe_source clk 1k

* LEAKAGE PROBE
* holds X for the operating points that measure its leakage, and is open otherwise
vforce x_force 0 0.4
rforce x x_force 1e15

* COLUMN
xcolumn vdd 0 ibias vref pix ramp0 ramp1 ramp2 ramp3 sel0 sel1 sel2 sel3 az azo eq clk cmp x rsel column

.ic v(HOLD_B)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(LATCH_X) v(LATCH_R) v(cmp) v(pix) v(ramp0) v(ramp1) v(ramp2) v(ramp3) i(vforce) i(vreference)
* RUNS
.endc
.end
