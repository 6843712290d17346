Oloramp start-up from a supply ramp

* The supply rises from 0 to its corner value over 10 us. The bench bias current and VREF
* are present from the start, and the control pins follow the supply in their idle state
* (integrator held, column in auto-zero on RAMP0). Every bias and reference node is written
* out, and its final value is taken from the end of the transient.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp

.param rise_start=1u rise_end=11u

* SUPPLIES AND BIAS
vsupply vdd 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd})
ibias vdd ibias 4u
vreference vref_source 0 0.4
rreference vref_source vref 100

* IDLE PINS
vhigh high_source 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd})
rtrim7 high_source trim7 1k
raz high_source az 1k
razo high_source azo 1k
rsel0 high_source sel0 1k
vlow low 0 0

* GENERATOR, BUSES AND ONE COLUMN
xramp vdd 0 ibias vref low low low low low low low trim7 low bus0 bus1 bus2 bus3 ramp_generator
xbus0 bus0 ramp0 bus_wire
xbus1 bus1 ramp1 bus_wire
xbus2 bus2 ramp2 bus_wire
xbus3 bus3 ramp3 bus_wire
vpixel pix_source 0 1.4
rpixel pix_source pix 5k
cline pix 0 1p
xcolumn vdd 0 ibias vref pix ramp0 ramp1 ramp2 ramp3 sel0 low low low az azo low low cmp x rsel column

.control
set num_threads=1
tran 20n 60u
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(ibias) v(ramp0) v(ramp1) v(ramp2) v(ramp3) v(xramp.top) v(xramp.replica)
+ v(xramp.xsource.pbias) v(xramp.xsource.linea) v(xramp.xstring.pbias) v(xramp.xstring.tail)
+ v(xramp.xstring.mirror) v(xramp.xstring.gate) v(xramp.xstring.reference) v(xramp.xbuffer0.pbias) v(xramp.xbuffer3.tail)
+ v(xcolumn.x2.pbias) v(xcolumn.x2.nload) v(x)
wrdata startup.dat vdd ibias ramp0 ramp1 ramp2 ramp3 xramp.top xramp.replica xramp.xsource.pbias xramp.xsource.linea
+ xramp.xstring.pbias xramp.xstring.tail xramp.xstring.mirror xramp.xstring.gate xramp.xstring.reference xramp.xbuffer0.pbias
+ xramp.xbuffer3.tail xcolumn.x2.pbias xcolumn.x2.nload x
.endc
.end
