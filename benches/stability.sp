Oloramp ramp generator loop gains

* The generator is wired as in ramp_generator, with each amplifier's inverting gate joined
* to its return node through a break: 1 GH and 1 F where that loop is open, a short
* where it is closed. Loop gain is T = -v(return)/v(gate). Every bus carries its 20 pF
* wire and five columns. In the running state the integrator has no DC feedback, so a
* bench inductor from the summing node to TAP0 holds its operating point and opens at AC. In
* the held state that path is 1e15 Ohm, and the loop closes through the hold switch alone.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp

.param running=0
.param open_buffer0=0 open_buffer1=0 open_buffer2=0 open_buffer3=0 open_integrator=0 open_replica=0

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 4u
vreference vref_source 0 0.4
rreference vref_source vref 100

* STATIC PINS
* trim code 128, RUN through a 1 kOhm source
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
vrun run_source 0 {running*vdd}
rrun run_source run 1k

* GENERATOR
xsource vdd 0 ibias vref trim_low trim_low trim_low trim_low trim_low trim_low trim_low trim_high run
+ tap0 sum sum_gate top_source ramp_source
xstring vdd 0 ibias vref top tap0 tap1 tap2 replica replica_gate ramp_string
xbuffer0 vdd 0 ibias tap0_in out0_gate out0 ramp_buffer_p
xbuffer1 vdd 0 ibias tap1_in out1_gate out1 ramp_buffer_p
xbuffer2 vdd 0 ibias tap2_in out2_gate out2 ramp_buffer_n
xbuffer3 vdd 0 ibias top_in out3_gate out3 ramp_buffer_n
xwires 0 top_source top tap0 tap0_in tap1 tap1_in tap2 tap2_in top_in out0 out1 out2 out3
+ bus0 bus1 bus2 bus3 ramp_wires
lhold sum hold_path 1e9
rhold hold_path tap0 {1e15-running*(1e15-1)}

* BUS LOADS
xbus0 bus0 far0 bus_wire
xbus1 bus1 far1 bus_wire
xbus2 bus2 far2 bus_wire
xbus3 bus3 far3 bus_wire
ccolumns0 far0 0 1p
ccolumns1 far1 0 1p
ccolumns2 far2 0 1p
ccolumns3 far3 0 1p

* LOOP BREAKS
vinjection injection 0 dc 0 ac 1
lbreak_buffer0 out0 out0_gate {1e-12+open_buffer0*1e9}
lbreak_buffer1 out1 out1_gate {1e-12+open_buffer1*1e9}
lbreak_buffer2 out2 out2_gate {1e-12+open_buffer2*1e9}
lbreak_buffer3 out3 out3_gate {1e-12+open_buffer3*1e9}
lbreak_integrator sum sum_gate {1e-12+open_integrator*1e9}
lbreak_replica replica replica_gate {1e-12+open_replica*1e9}
cinject_buffer0 out0_gate injection {1e-21+open_buffer0}
cinject_buffer1 out1_gate injection {1e-21+open_buffer1}
cinject_buffer2 out2_gate injection {1e-21+open_buffer2}
cinject_buffer3 out3_gate injection {1e-21+open_buffer3}
cinject_integrator sum_gate injection {1e-21+open_integrator}
cinject_replica replica_gate injection {1e-21+open_replica}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BUFFERS
alterparam open_buffer0=1
reset
ac dec 20 100 1g
let gain_db = db(-v(out0)/v(out0_gate))
let phase_deg = 180/pi*cph(-v(out0)/v(out0_gate))
wrdata loop_buffer0.dat gain_db phase_deg
alterparam open_buffer0=0
alterparam open_buffer1=1
reset
ac dec 20 100 1g
let gain_db = db(-v(out1)/v(out1_gate))
let phase_deg = 180/pi*cph(-v(out1)/v(out1_gate))
wrdata loop_buffer1.dat gain_db phase_deg
alterparam open_buffer1=0
alterparam open_buffer2=1
reset
ac dec 20 100 1g
let gain_db = db(-v(out2)/v(out2_gate))
let phase_deg = 180/pi*cph(-v(out2)/v(out2_gate))
wrdata loop_buffer2.dat gain_db phase_deg
alterparam open_buffer2=0
alterparam open_buffer3=1
reset
ac dec 20 100 1g
let gain_db = db(-v(out3)/v(out3_gate))
let phase_deg = 180/pi*cph(-v(out3)/v(out3_gate))
wrdata loop_buffer3.dat gain_db phase_deg
alterparam open_buffer3=0

* STRING REPLICA
alterparam open_replica=1
reset
ac dec 20 100 1g
let gain_db = db(-v(replica)/v(replica_gate))
let phase_deg = 180/pi*cph(-v(replica)/v(replica_gate))
wrdata loop_replica.dat gain_db phase_deg
alterparam open_replica=0

* INTEGRATOR HELD AND RUNNING
alterparam open_integrator=1
reset
ac dec 20 100 1g
let gain_db = db(-v(sum)/v(sum_gate))
let phase_deg = 180/pi*cph(-v(sum)/v(sum_gate))
wrdata loop_integrator_held.dat gain_db phase_deg
alterparam running=1
reset
ac dec 20 100 1g
let gain_db = db(-v(sum)/v(sum_gate))
let phase_deg = 180/pi*cph(-v(sum)/v(sum_gate))
wrdata loop_integrator_running.dat gain_db phase_deg
.endc
.end
