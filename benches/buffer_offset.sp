Oloramp ramp buffer systematic offsets

* The four buffers are placed as in ramp_generator, with its tap and bus-trunk wiring and
* each bus's 20 pF wire and five columns, and their inputs are driven from ideal taps. The
* operating point is taken with the taps at their held starts and again at the top of the
* sweep, 250 mV higher. Each offset is the far end of its bus less its tap. The boundary's
* extra step is the step across the PMOS-to-NMOS boundary (RAMP1 to RAMP2) less the step
* below it, which the string itself leaves equal. The boundary difference compares RAMP2 at
* its start with RAMP1 at the top of its sweep, both with 0.90 V in.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp

.param sweep=0

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 4u
xreference ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* TAPS
vtap0 tap0 0 {0.40+sweep}
vtap1 tap1 0 {0.65+sweep}
vtap2 tap2 0 {0.90+sweep}
vtap3 top 0 {1.15+sweep}

* BUFFERS AND WIRING
xbuffer0 vdd 0 ibias tap0_in out0 out0 ramp_buffer_p
xbuffer1 vdd 0 ibias tap1_in out1 out1 ramp_buffer_p
xbuffer2 vdd 0 ibias tap2_in out2 out2 ramp_buffer_n
xbuffer3 vdd 0 ibias top_in out3 out3 ramp_buffer_n
xwires 0 top_source top tap0 tap0_in tap1 tap1_in tap2 tap2_in top_in out0 out1 out2 out3
+ bus0 bus1 bus2 bus3 ramp_wires

* BUS LOADS
xbus0 bus0 far0 bus_wire
xbus1 bus1 far1 bus_wire
xbus2 bus2 far2 bus_wire
xbus3 bus3 far3 bus_wire
ccolumns0 far0 0 1p
ccolumns1 far1 0 1p
ccolumns2 far2 0 1p
ccolumns3 far3 0 1p

.control
set num_threads=1

* HELD STARTS
op
let offset0 = 1000*(v(far0)-v(tap0))
let offset1 = 1000*(v(far1)-v(tap1))
let offset2 = 1000*(v(far2)-v(tap2))
let offset3 = 1000*(v(far3)-v(top))
let extra = abs((offset2-offset1)-(offset1-offset0))
let above = abs((offset2-offset1)-(offset3-offset2))
echo "buffer0_offset_mv = $&offset0"
echo "buffer1_offset_mv = $&offset1"
echo "buffer2_offset_mv = $&offset2"
echo "buffer3_offset_mv = $&offset3"
echo "boundary_extra_step_mv = $&extra"
echo "boundary_extra_step_above_mv = $&above"
set held2 = "$&offset2"

* TOP OF THE SWEEP
alterparam sweep=0.25
reset
op
let offset0 = 1000*(v(far0)-v(tap0))
let offset1 = 1000*(v(far1)-v(tap1))
let offset2 = 1000*(v(far2)-v(tap2))
let offset3 = 1000*(v(far3)-v(top))
let extra = abs((offset2-offset1)-(offset1-offset0))
let above = abs((offset2-offset1)-(offset3-offset2))
echo "buffer0_top_offset_mv = $&offset0"
echo "buffer1_top_offset_mv = $&offset1"
echo "buffer2_top_offset_mv = $&offset2"
echo "buffer3_top_offset_mv = $&offset3"
echo "boundary_top_extra_step_mv = $&extra"
echo "boundary_top_extra_step_above_mv = $&above"
let difference = abs($held2 - offset1)
echo "boundary_difference_mv = $&difference"
.endc
.end
