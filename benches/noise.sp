Oloramp input-referred noise estimate from .noise

* ngspice has no periodic noise analysis, so the noise of the clocked column is estimated
* from small-signal states. In conversion (switches open) the noise at the latch inputs is the
* decision noise of both gain stages and of the ramp path, taken with each of the four buses
* selected, once with the generator held and once running. In auto-zero (RAMP0 selected,
* generator held) the noise on X and across each stage's offset storage capacitors is what
* the opening switches sample; the two stages' samples are counted as independent. Every band
* starts at 5.9 kHz, the corner of the double sampling between auto-zero and a decision 27 us
* later, and each part is referred to the pixel by the gain to its node at 10 kHz in the
* decision's own state. The bench source resistors of the pixel and the reference are
* noiseless, because their noise is not the channel's. Each analysis also writes its
* integrated noise device by device.
*
* While the generator runs, the hold switch is open and TAP0 is no longer held, so the
* string current's noise reaches the buses from the top rather than from TAP0. A bench
* inductor from the summing node to TAP0 keeps the held operating point with RUN high and is
* open in the band; in the held state that path is 1e15 Ohm.
*
* The output offset storage opens four counts after the input switch and stores most of what
* the input switch sampled on X. Three more columns, on their own held buses and bias, measure
* the share that survives: one takes a small charge step on X just after the input switch
* opens, one the same step after the storage opens, and one none.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp

.param autozero=0 bus=1 running=0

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
vrun run_source 0 {running*vdd}
rrun run_source run 1k
vselect0 select0_source 0 {vdd*(bus==0)}
vselect1 select1_source 0 {vdd*(bus==1)}
vselect2 select2_source 0 {vdd*(bus==2)}
vselect3 select3_source 0 {vdd*(bus==3)}
rselect0 select0_source sel0 1k
rselect1 select1_source sel1 1k
rselect2 select2_source sel2 1k
rselect3 select3_source sel3 1k

* PIXEL MODEL
vpixel pixel_source 0 dc 1.1 ac 1
rpixel pixel_source pix 5k noisy=0
cline pix 0 1p

* GENERATOR, BUSES AND ONE COLUMN
xramp vdd 0 ibias vref low low low low low low low high run bus0 bus1 bus2 bus3 ramp_generator
xbus0 bus0 ramp0 bus_wire
xbus1 bus1 ramp1 bus_wire
xbus2 bus2 ramp2 bus_wire
xbus3 bus3 ramp3 bus_wire
xcolumn vdd 0 ibias vref pix ramp0 ramp1 ramp2 ramp3 sel0 sel1 sel2 sel3 auto auto low low cmp x rsel column

* RUNNING INTEGRATOR
lhold xramp.sum hold_path 1e12
rhold hold_path xramp.tap0 {1e15-running*(1e15-1)} noisy=0

* DC PATHS
* X and the latch-side plates float in conversion; 1 GOhm without noise sets their operating
* point against junction leakage and is well above their impedance in the band (60 MOhm on X
* at 5.9 kHz)
rfloat_x x vref 1e9 noisy=0
rfloat_latch_x xcolumn.x2.in_x vref 1e9 noisy=0
rfloat_latch_r xcolumn.x2.in_r vref 1e9 noisy=0
rfloat_decision_x xcolumn.x2.latch_x vref 1e9 noisy=0
rfloat_decision_r xcolumn.x2.latch_r vref 1e9 noisy=0

* SHARE OF THE SAMPLE ON X
.param period=100n edge=2n charge=0.5f width=5n
vshare_reference share_vref 0 0.4
ishare_bias vdd share_ibias 4u
xshare_bias share_ibias share_ibias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vshare_pixel share_pixel_source 0 1.4
rshare_pixel share_pixel_source share_pix 5k
cshare_line share_pix 0 1p
vshare_bus0 share_bus0_source 0 0.40
vshare_bus1 share_bus1_source 0 0.65
vshare_bus2 share_bus2_source 0 0.90
vshare_bus3 share_bus3_source 0 1.15
rshare_bus0 share_bus0_source share_ramp0 200
rshare_bus1 share_bus1_source share_ramp1 200
rshare_bus2 share_bus2_source share_ramp2 200
rshare_bus3 share_bus3_source share_ramp3 200
cshare_bus0 share_ramp0 0 2p
cshare_bus1 share_ramp1 0 2p
cshare_bus2 share_ramp2 0 2p
cshare_bus3 share_ramp3 0 2p
vshare_az share_az_source 0 pwl(0 {vdd} {8*period} {vdd} {8*period+edge} 0)
vshare_azo share_azo_source 0 pwl(0 {vdd} {12*period} {vdd} {12*period+edge} 0)
vshare_eq share_eq_source 0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+edge} 0)
rshare_az share_az_source share_az 1k
rshare_azo share_azo_source share_azo 1k
rshare_eq share_eq_source share_eq 1k
istep_early 0 share_x_early pulse(0 {charge/width} {8.2*period} 1n 1n {width} 1)
istep_late 0 share_x_late pulse(0 {charge/width} {12.5*period} 1n 1n {width} 1)
xshare_none vdd 0 share_ibias share_vref share_pix share_ramp0 share_ramp1 share_ramp2 share_ramp3 high low low low
+ share_az share_azo share_eq low share_cmp_none share_x_none share_rsel_none column
xshare_early vdd 0 share_ibias share_vref share_pix share_ramp0 share_ramp1 share_ramp2 share_ramp3 high low low low
+ share_az share_azo share_eq low share_cmp_early share_x_early share_rsel_early column
xshare_late vdd 0 share_ibias share_vref share_pix share_ramp0 share_ramp1 share_ramp2 share_ramp3 high low low low
+ share_az share_azo share_eq low share_cmp_late share_x_late share_rsel_late column

.control
set num_threads=1

* CONVERSION
foreach running 0 1
  set state = held
  if $running = 1
    set state = running
  end
  foreach bus 0 1 2 3
    alterparam running=$running
    alterparam bus=$bus
    reset
    ac lin 1 10k 10k
    let conversion_gain = mag(v(xcolumn.x2.latch_x) - v(xcolumn.x2.latch_r))
    let stage1_gain = mag(v(xcolumn.x2.out_x) - v(xcolumn.x2.out_r))
    let x_gain = mag(v(x))
    echo "conversion_gain_ramp{$bus}_{$state} = $&conversion_gain"
    echo "stage1_gain_ramp{$bus}_{$state} = $&stage1_gain"
    echo "x_gain_ramp{$bus}_{$state} = $&x_gain"
    noise v(xcolumn.x2.latch_x, xcolumn.x2.latch_r) vpixel dec 20 5.9k 10g 1000
    print all > decision_ramp{$bus}_{$state}.txt
    echo "conversion_output_v_ramp{$bus}_{$state} = $&onoise_total"
  end
end

* AUTO-ZERO
alterparam running=0
alterparam bus=0
alterparam autozero=1
reset
noise v(x) vpixel dec 20 5.9k 10g 1000
print all > x_sample_devices.txt
echo "x_sample_v = $&onoise_total"
noise v(xcolumn.x2.out_x, xcolumn.x2.out_r) vpixel dec 20 5.9k 10g 1000
print all > oos_output_devices.txt
echo "oos_output_v = $&onoise_total"
noise v(xcolumn.x2.in_x, xcolumn.x2.in_r) vpixel dec 20 5.9k 10g 1000
print all > oos_latch_devices.txt
echo "oos_latch_v = $&onoise_total"
noise v(xcolumn.x2.gain_x, xcolumn.x2.gain_r) vpixel dec 20 5.9k 10g 1000
print all > stage2_output_devices.txt
echo "stage2_output_v = $&onoise_total"
noise v(xcolumn.x2.latch_x, xcolumn.x2.latch_r) vpixel dec 20 5.9k 10g 1000
print all > stage2_latch_devices.txt
echo "stage2_latch_v = $&onoise_total"

* SURVIVING SHARE
* latch input difference at count 20, in the conversion state with the pixel at reset
save v(xshare_none.x2.latch_x) v(xshare_none.x2.latch_r) v(xshare_early.x2.latch_x) v(xshare_early.x2.latch_r)
+ v(xshare_late.x2.latch_x) v(xshare_late.x2.latch_r)
tran 1n 2.2u 0 1n
meas tran none_x find v(xshare_none.x2.latch_x) at=2u
meas tran none_r find v(xshare_none.x2.latch_r) at=2u
let none = none_x - none_r
meas tran early_x find v(xshare_early.x2.latch_x) at=2u
meas tran early_r find v(xshare_early.x2.latch_r) at=2u
let early = early_x - early_r
meas tran late_x find v(xshare_late.x2.latch_x) at=2u
meas tran late_r find v(xshare_late.x2.latch_r) at=2u
let late = late_x - late_r
let x_sample_share = (early - none) / (late - none)
let step_effect = late - none
echo "x_step_effect_v = $&step_effect"
echo "x_sample_share = $&x_sample_share"
.endc
.end
