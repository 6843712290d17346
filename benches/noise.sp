Oloramp input-referred noise estimate from .noise

* ngspice has no periodic noise analysis, so the noise of the clocked column is estimated
* from two small-signal states. In conversion (switches open, segment 1 selected) the
* preamp output noise is the decision noise of the preamp and of the ramp path, with the
* generator held. In auto-zero the noise on X and across the offset storage capacitors
* is what the opening switches sample. Every band starts at 5.9 kHz, the corner of the
* double sampling between auto-zero and a decision 27 us later, and each part is referred
* to the pixel by the conversion-state gain at 10 kHz. The bench source resistors of the
* pixel and the reference are noiseless, because their noise is not the channel's.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp
.include ../spice/column_wires.sp

.param autozero=0

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 4u
vreference vref_source 0 0.4
rreference vref_source vref 100 noisy=0

* PINS
vlow low 0 0
vhigh high 0 {vdd}
vauto auto_source 0 {autozero*vdd}
rauto auto_source auto 1k
rsel high sel1 1k

* PIXEL MODEL
vpixel pixel_source 0 dc 1.1 ac 1
rpixel pixel_source pix 5k noisy=0
cline pix 0 1p

* GENERATOR, BUSES AND ONE COLUMN
xramp vdd 0 ibias vref low low low low low low low high low bus0 bus1 bus2 bus3 ramp_generator
xbus0 bus0 ramp0 bus_wire
xbus1 bus1 ramp1 bus_wire
xbus2 bus2 ramp2 bus_wire
xbus3 bus3 ramp3 bus_wire
xcolumn vdd 0 ibias vref pix ramp0 ramp1 ramp2 ramp3 low sel1 low low auto auto low low cmp x rsel column
xwires x rsel pix cmp column_wires

* DC PATHS
* X and the latch-side plates float in conversion; 1 GOhm without noise sets their operating
* point against junction leakage and is well above their impedance in the band (60 MOhm on X
* at 5.9 kHz)
rfloat_x x vref 1e9 noisy=0
rfloat_latch_x xcolumn.x2.in_x vref 1e9 noisy=0
rfloat_latch_r xcolumn.x2.in_r vref 1e9 noisy=0

.control
set num_threads=1

* CONVERSION
ac lin 1 10k 10k
let conversion_gain = mag(v(xcolumn.x2.out_x) - v(xcolumn.x2.out_r))
let x_gain = mag(v(x))
echo "conversion_gain = $&conversion_gain"
echo "x_gain = $&x_gain"
noise v(xcolumn.x2.out_x, xcolumn.x2.out_r) vpixel dec 20 5.9k 10g
setplot noise2
echo "conversion_output_v = $&onoise_total"

* AUTO-ZERO
alterparam autozero=1
reset
noise v(x) vpixel dec 20 5.9k 10g
setplot noise4
echo "x_sample_v = $&onoise_total"
noise v(xcolumn.x2.out_x, xcolumn.x2.out_r) vpixel dec 20 5.9k 10g
setplot noise6
echo "oos_output_v = $&onoise_total"
noise v(xcolumn.x2.in_x, xcolumn.x2.in_r) vpixel dec 20 5.9k 10g
setplot noise8
echo "oos_latch_v = $&onoise_total"
.endc
.end
