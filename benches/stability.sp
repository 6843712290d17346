Oloramp ramp generator loop gains

* The generator is wired as in ramp_generator, with each amplifier's inverting gate joined
* to its return node through a break: 1 GH and 1 F where that loop is open, a short
* where it is closed. Loop gain is T = -v(return)/v(gate). Every bus carries its 20 pF
* wire and five columns. Each loop's return node is named after it, and its gate node is
* gate_ and the same name. In the running state the integrator has no DC feedback, so a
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
+ tap0 integrator gate_integrator top_source ramp_source
xstring vdd 0 ibias vref top tap0 tap1 tap2 replica gate_replica ramp_string
xbuffer0 vdd 0 ibias tap0_in gate_buffer0 buffer0 ramp_buffer_p
xbuffer1 vdd 0 ibias tap1_in gate_buffer1 buffer1 ramp_buffer_p
xbuffer2 vdd 0 ibias tap2_in gate_buffer2 buffer2 ramp_buffer_n
xbuffer3 vdd 0 ibias top_in gate_buffer3 buffer3 ramp_buffer_n
xwires 0 top_source top tap0 tap0_in tap1 tap1_in tap2 tap2_in top_in buffer0 buffer1 buffer2 buffer3
+ bus0 bus1 bus2 bus3 ramp_wires
lhold integrator hold_path 1e9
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
lbreak_buffer0 buffer0 gate_buffer0 {1e-12+open_buffer0*1e9}
lbreak_buffer1 buffer1 gate_buffer1 {1e-12+open_buffer1*1e9}
lbreak_buffer2 buffer2 gate_buffer2 {1e-12+open_buffer2*1e9}
lbreak_buffer3 buffer3 gate_buffer3 {1e-12+open_buffer3*1e9}
lbreak_integrator integrator gate_integrator {1e-12+open_integrator*1e9}
lbreak_replica replica gate_replica {1e-12+open_replica*1e9}
cinject_buffer0 gate_buffer0 injection {1e-21+open_buffer0}
cinject_buffer1 gate_buffer1 injection {1e-21+open_buffer1}
cinject_buffer2 gate_buffer2 injection {1e-21+open_buffer2}
cinject_buffer3 gate_buffer3 injection {1e-21+open_buffer3}
cinject_integrator gate_integrator injection {1e-21+open_integrator}
cinject_replica gate_replica injection {1e-21+open_replica}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EACH LOOP OPEN IN TURN
foreach loop buffer0 buffer1 buffer2 buffer3 replica integrator
  alterparam open_$loop=1
  reset
  ac dec 20 100 1g
  let gain_db = db(-v($loop)/v(gate_$loop))
  let phase_deg = 180/pi*cph(-v($loop)/v(gate_$loop))
  wrdata loop_{$loop}.dat gain_db phase_deg
  alterparam open_$loop=0
end

* INTEGRATOR RUNNING
alterparam open_integrator=1
alterparam running=1
reset
ac dec 20 100 1g
let gain_db = db(-v(integrator)/v(gate_integrator))
let phase_deg = 180/pi*cph(-v(integrator)/v(gate_integrator))
wrdata loop_integrator_running.dat gain_db phase_deg
.endc
.end
