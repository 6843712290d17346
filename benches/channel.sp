Oloramp channel, five columns converting one judged line after a trim line

* One transient of two lines. Line 0 runs at trim code 128 and measures the span of RAMP0
* over exactly 256 counts against the held steps between the four buses, whose largest and
* smallest set the target step midway between them. The code that the trim DAC's law (a
* fixed base plus the code) gives for span = target is set at count 5 of line 1,
* which converts with it and is judged. Its codes are read at the start of line 2. Only one
* transient can run, because the co-simulated logic cannot restart.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp
.include ../spice/control_drivers.sp

* the KLU solver takes about half the solve time of the default one in these transients
.option klu

* NEWTON TOLERANCE
* X floats through the whole line. At the default relative tolerance each time point left its
* charge a little off, and over a line X drifted by 0.4 mV at 2 ns and 0.5 mV at 1 ns (about 1.2
* LSB at the pixel). At 1e-4 and 2 ns it stays within 40 uV of runs at 1e-5 at 2 ns and at 1 ns.
.option reltol=1e-4

* LEVELS
* in LSB below reset, one LSB being the step that the string draws (5/8 of VREF) over 256; two
* levels straddle the 512 boundary by 0.75 LSB and three sit 1.0, 1.75 and 2.5 LSB above it
.param period=100n edge=2n lsb={0.25/256}
.param reset_level=1.4 step_edge={2*period} return_edge={3*period}
.param level0=4.5 level1=511.25 level2=512.75 level3=513.75 level4=1015.5 level5=513.0 level6=514.5

* TIME STEP
* the transient's largest step; make half-step runs this deck at half of it and at a tenth of
* the Newton tolerance
.param max_step=2n
.csparam max_step={max_step}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vramp vdd vdd_ramp 0
vlogic vdd vdd_logic 0
vcolumn0 vdd vdd_column0 0
vcolumn1 vdd vdd_column1 0
vcolumn2 vdd vdd_column2 0
vcolumn3 vdd vdd_column3 0
vcolumn4 vdd vdd_column4 0
vcolumn5 vdd vdd_column5 0
vcolumn6 vdd vdd_column6 0
ibias vdd ibias 4u
vreference vref_source 0 0.4
rreference vref_source vref 100
cibias ibias 0 1p

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clock_source clock 200
cclock clock 0 20f
vreset reset_source 0 pwl(0 0 {3.3*period} 0 {3.3*period+edge} {vdd})
rreset reset_source reset 200
creset reset 0 20f

* TRIM PINS
* the search alters these sources, starting from code 128
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 0
vtrim5 trim5_source 0 0
vtrim6 trim6_source 0 0
vtrim7 trim7_source 0 {vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rtrim5 trim5_source trim5 1k
rtrim6 trim6_source trim6 1k
rtrim7 trim7_source trim7 1k

* PIXEL MODELS
* source followers with 5 kOhm output resistance on 1 pF of column line, stepping from reset
* during counts 13 to 15 and back during counts 1 to 4 of the next line, while X is clamped
vpixel0 pixel0_source 0 pulse({reset_level} {reset_level-level0*lsb} {17*period} {step_edge} {return_edge} {274*period} {288*period})
vpixel1 pixel1_source 0 pulse({reset_level} {reset_level-level1*lsb} {17*period} {step_edge} {return_edge} {274*period} {288*period})
vpixel2 pixel2_source 0 pulse({reset_level} {reset_level-level2*lsb} {17*period} {step_edge} {return_edge} {274*period} {288*period})
vpixel3 pixel3_source 0 pulse({reset_level} {reset_level-level3*lsb} {17*period} {step_edge} {return_edge} {274*period} {288*period})
vpixel4 pixel4_source 0 pulse({reset_level} {reset_level-level4*lsb} {17*period} {step_edge} {return_edge} {274*period} {288*period})
vpixel5 pixel5_source 0 pulse({reset_level} {reset_level-level5*lsb} {17*period} {step_edge} {return_edge} {274*period} {288*period})
vpixel6 pixel6_source 0 pulse({reset_level} {reset_level-level6*lsb} {17*period} {step_edge} {return_edge} {274*period} {288*period})
rpixel0 pixel0_source pix0 5k
rpixel1 pixel1_source pix1 5k
rpixel2 pixel2_source pix2 5k
rpixel3 pixel3_source pix3 5k
rpixel4 pixel4_source pix4 5k
rpixel5 pixel5_source pix5 5k
rpixel6 pixel6_source pix6 5k
cline0 pix0 0 1p
cline1 pix1 0 1p
cline2 pix2 0 1p
cline3 pix3 0 1p
cline4 pix4 0 1p
cline5 pix5 0 1p
cline6 pix6 0 1p

* CONTROL BLOCK
* The bridges and the co-simulation carry the delays of a flop and a gate, so that each strobe
* edge falls inside its clock edge. With the 1 ns defaults every strobe edge trailed its clock
* edge by about 3 ns, the run took twice as long, and the co-simulation once stepped back in
* time, an ngspice error that voids the run.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.model to_number dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model control d_cosim delay=0.3n simulation="ivlng" sim_args=["$ROOT/build/rtl/mrss_cosim.vvp"]
aadc [clock reset cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6] [clock_d reset_d cmp0_d cmp1_d cmp2_d cmp3_d cmp4_d cmp5_d cmp6_d] to_logic
acontrol [clock_d reset_d cmp0_d cmp1_d cmp2_d cmp3_d cmp4_d cmp5_d cmp6_d]
+ [run_d az_d azo_d eq_d strobe_d done_d
+ sel0_3_d sel0_2_d sel0_1_d sel0_0_d sel1_3_d sel1_2_d sel1_1_d sel1_0_d
+ sel2_3_d sel2_2_d sel2_1_d sel2_0_d sel3_3_d sel3_2_d sel3_1_d sel3_0_d
+ sel4_3_d sel4_2_d sel4_1_d sel4_0_d
+ sel5_3_d sel5_2_d sel5_1_d sel5_0_d
+ sel6_3_d sel6_2_d sel6_1_d sel6_0_d
+ code0_9_d code0_8_d code0_7_d code0_6_d code0_5_d code0_4_d code0_3_d code0_2_d code0_1_d code0_0_d
+ code1_9_d code1_8_d code1_7_d code1_6_d code1_5_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d
+ code2_9_d code2_8_d code2_7_d code2_6_d code2_5_d code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d
+ code3_9_d code3_8_d code3_7_d code3_6_d code3_5_d code3_4_d code3_3_d code3_2_d code3_1_d code3_0_d
+ code4_9_d code4_8_d code4_7_d code4_6_d code4_5_d code4_4_d code4_3_d code4_2_d code4_1_d code4_0_d
+ code5_9_d code5_8_d code5_7_d code5_6_d code5_5_d code5_4_d code5_3_d code5_2_d code5_1_d code5_0_d
+ code6_9_d code6_8_d code6_7_d code6_6_d code6_5_d code6_4_d code6_3_d code6_2_d code6_1_d code6_0_d]
+ control
apins [run_d az_d azo_d eq_d strobe_line_d
+ sel0_0_d sel0_1_d sel0_2_d sel0_3_d sel1_0_d sel1_1_d sel1_2_d sel1_3_d
+ sel2_0_d sel2_1_d sel2_2_d sel2_3_d sel3_0_d sel3_1_d sel3_2_d sel3_3_d
+ sel4_0_d sel4_1_d sel4_2_d sel4_3_d
+ sel5_0_d sel5_1_d sel5_2_d sel5_3_d sel6_0_d sel6_1_d sel6_2_d sel6_3_d]
+ [run_b az_b azo_b eq_b strobe_b
+ sel0_0_b sel0_1_b sel0_2_b sel0_3_b sel1_0_b sel1_1_b sel1_2_b sel1_3_b
+ sel2_0_b sel2_1_b sel2_2_b sel2_3_b sel3_0_b sel3_1_b sel3_2_b sel3_3_b
+ sel4_0_b sel4_1_b sel4_2_b sel4_3_b
+ sel5_0_b sel5_1_b sel5_2_b sel5_3_b sel6_0_b sel6_1_b sel6_2_b sel6_3_b] to_pins
anumbers [az_d
+ code0_0_d code0_1_d code0_2_d code0_3_d code0_4_d code0_5_d code0_6_d code0_7_d code0_8_d code0_9_d
+ code1_0_d code1_1_d code1_2_d code1_3_d code1_4_d code1_5_d code1_6_d code1_7_d code1_8_d code1_9_d
+ code2_0_d code2_1_d code2_2_d code2_3_d code2_4_d code2_5_d code2_6_d code2_7_d code2_8_d code2_9_d
+ code3_0_d code3_1_d code3_2_d code3_3_d code3_4_d code3_5_d code3_6_d code3_7_d code3_8_d code3_9_d
+ code4_0_d code4_1_d code4_2_d code4_3_d code4_4_d code4_5_d code4_6_d code4_7_d code4_8_d code4_9_d
+ code5_0_d code5_1_d code5_2_d code5_3_d code5_4_d code5_5_d code5_6_d code5_7_d code5_8_d code5_9_d
+ code6_0_d code6_1_d code6_2_d code6_3_d code6_4_d code6_5_d code6_6_d code6_7_d code6_8_d code6_9_d]
+ [az_logic
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7 code5_8 code5_9
+ code6_0 code6_1 code6_2 code6_3 code6_4 code6_5 code6_6 code6_7 code6_8 code6_9] to_number

* TRIM LINE STROBES
* The .control section gates off the fine strobes of line 0, because the trim search reads only
* the ramp there. The latches' regeneration and reset at every strobe edge take most of the time
* points and nearly all the rejected steps. The gate adds 1 ps to the strobe, and it stays open
* in a deck that reuses this circuit without altering vstrobe_enable (the agreement bench).
.model to_gate adc_bridge in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n
.model strobe_gate d_and rise_delay=1p fall_delay=1p
vstrobe_enable strobe_enable 0 pwl(0 1 1 1)
aenable [strobe_enable] [strobe_enable_d] to_gate
astrobe [strobe_d strobe_enable_d] strobe_line_d strobe_gate

* CONTROL DRIVERS
xdriver_run run_b run vdd_logic 0 control_driver
xdriver_az az_b az vdd_logic 0 control_driver
xdriver_azo azo_b azo vdd_logic 0 control_driver
xdriver_eq eq_b eq vdd_logic 0 control_driver
xdriver_strobe strobe_b strobe vdd_logic 0 control_driver
xdriver_sel0_0 sel0_0_b sel0_0 vdd_logic 0 control_driver
xdriver_sel0_1 sel0_1_b sel0_1 vdd_logic 0 control_driver
xdriver_sel0_2 sel0_2_b sel0_2 vdd_logic 0 control_driver
xdriver_sel0_3 sel0_3_b sel0_3 vdd_logic 0 control_driver
xdriver_sel1_0 sel1_0_b sel1_0 vdd_logic 0 control_driver
xdriver_sel1_1 sel1_1_b sel1_1 vdd_logic 0 control_driver
xdriver_sel1_2 sel1_2_b sel1_2 vdd_logic 0 control_driver
xdriver_sel1_3 sel1_3_b sel1_3 vdd_logic 0 control_driver
xdriver_sel2_0 sel2_0_b sel2_0 vdd_logic 0 control_driver
xdriver_sel2_1 sel2_1_b sel2_1 vdd_logic 0 control_driver
xdriver_sel2_2 sel2_2_b sel2_2 vdd_logic 0 control_driver
xdriver_sel2_3 sel2_3_b sel2_3 vdd_logic 0 control_driver
xdriver_sel3_0 sel3_0_b sel3_0 vdd_logic 0 control_driver
xdriver_sel3_1 sel3_1_b sel3_1 vdd_logic 0 control_driver
xdriver_sel3_2 sel3_2_b sel3_2 vdd_logic 0 control_driver
xdriver_sel3_3 sel3_3_b sel3_3 vdd_logic 0 control_driver
xdriver_sel4_0 sel4_0_b sel4_0 vdd_logic 0 control_driver
xdriver_sel4_1 sel4_1_b sel4_1 vdd_logic 0 control_driver
xdriver_sel4_2 sel4_2_b sel4_2 vdd_logic 0 control_driver
xdriver_sel4_3 sel4_3_b sel4_3 vdd_logic 0 control_driver
xdriver_sel5_0 sel5_0_b sel5_0 vdd_logic 0 control_driver
xdriver_sel5_1 sel5_1_b sel5_1 vdd_logic 0 control_driver
xdriver_sel5_2 sel5_2_b sel5_2 vdd_logic 0 control_driver
xdriver_sel5_3 sel5_3_b sel5_3 vdd_logic 0 control_driver
xdriver_sel6_0 sel6_0_b sel6_0 vdd_logic 0 control_driver
xdriver_sel6_1 sel6_1_b sel6_1 vdd_logic 0 control_driver
xdriver_sel6_2 sel6_2_b sel6_2 vdd_logic 0 control_driver
xdriver_sel6_3 sel6_3_b sel6_3 vdd_logic 0 control_driver

* RAMP GENERATOR AND BUSES
xramp vdd_ramp 0 ibias vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 run
+ bus0 bus1 bus2 bus3 ramp_generator
xbus0 bus0 ramp0 bus_wire
xbus1 bus1 ramp1 bus_wire
xbus2 bus2 ramp2 bus_wire
xbus3 bus3 ramp3 bus_wire

* COLUMNS
xcolumn0 vdd_column0 0 ibias vref pix0 ramp0 ramp1 ramp2 ramp3 sel0_0 sel0_1 sel0_2 sel0_3 az azo eq strobe cmp0 x0 rsel0 column
xcolumn1 vdd_column1 0 ibias vref pix1 ramp0 ramp1 ramp2 ramp3 sel1_0 sel1_1 sel1_2 sel1_3 az azo eq strobe cmp1 x1 rsel1 column
xcolumn2 vdd_column2 0 ibias vref pix2 ramp0 ramp1 ramp2 ramp3 sel2_0 sel2_1 sel2_2 sel2_3 az azo eq strobe cmp2 x2 rsel2 column
xcolumn3 vdd_column3 0 ibias vref pix3 ramp0 ramp1 ramp2 ramp3 sel3_0 sel3_1 sel3_2 sel3_3 az azo eq strobe cmp3 x3 rsel3 column
xcolumn4 vdd_column4 0 ibias vref pix4 ramp0 ramp1 ramp2 ramp3 sel4_0 sel4_1 sel4_2 sel4_3 az azo eq strobe cmp4 x4 rsel4 column
xcolumn5 vdd_column5 0 ibias vref pix5 ramp0 ramp1 ramp2 ramp3 sel5_0 sel5_1 sel5_2 sel5_3 az azo eq strobe cmp5 x5 rsel5 column
xcolumn6 vdd_column6 0 ibias vref pix6 ramp0 ramp1 ramp2 ramp3 sel6_0 sel6_1 sel6_2 sel6_3 az azo eq strobe cmp6 x6 rsel6 column

* HOLD LATCHES
* Each output latch starts set. From the operating point alone it rests at its metastable point,
* draws about 30 uA until the first strobe and falls either way with the time steps.
.ic v(xcolumn0.x2.hold_b)=0 v(xcolumn1.x2.hold_b)=0 v(xcolumn2.x2.hold_b)=0 v(xcolumn3.x2.hold_b)=0
+ v(xcolumn4.x2.hold_b)=0 v(xcolumn5.x2.hold_b)=0 v(xcolumn6.x2.hold_b)=0

.control
set num_threads=1
save v(vdd) v(az_logic) v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(pix5) v(pix6) v(ramp0) v(ramp1) v(ramp2) v(ramp3) v(strobe)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6)
+ v(x0) v(xcolumn0.x2.out_x) v(xcolumn0.x2.out_r) v(xcolumn0.x2.in_x) v(xcolumn0.x2.in_r) v(xcolumn0.x2.latch_x) v(xcolumn0.x2.latch_r)
+ v(x1) v(xcolumn1.x2.out_x) v(xcolumn1.x2.out_r) v(xcolumn1.x2.in_x) v(xcolumn1.x2.in_r) v(xcolumn1.x2.latch_x) v(xcolumn1.x2.latch_r)
+ v(x2) v(xcolumn2.x2.out_x) v(xcolumn2.x2.out_r) v(xcolumn2.x2.in_x) v(xcolumn2.x2.in_r) v(xcolumn2.x2.latch_x) v(xcolumn2.x2.latch_r)
+ v(x3) v(xcolumn3.x2.out_x) v(xcolumn3.x2.out_r) v(xcolumn3.x2.in_x) v(xcolumn3.x2.in_r) v(xcolumn3.x2.latch_x) v(xcolumn3.x2.latch_r)
+ v(x4) v(xcolumn4.x2.out_x) v(xcolumn4.x2.out_r) v(xcolumn4.x2.in_x) v(xcolumn4.x2.in_r) v(xcolumn4.x2.latch_x) v(xcolumn4.x2.latch_r)
+ v(x5) v(xcolumn5.x2.out_x) v(xcolumn5.x2.out_r) v(xcolumn5.x2.in_x) v(xcolumn5.x2.in_r) v(xcolumn5.x2.latch_x) v(xcolumn5.x2.latch_r)
+ v(x6) v(xcolumn6.x2.out_x) v(xcolumn6.x2.out_r) v(xcolumn6.x2.in_x) v(xcolumn6.x2.in_r) v(xcolumn6.x2.latch_x) v(xcolumn6.x2.latch_r)
+ v(code0_0) v(code0_1) v(code0_2) v(code0_3) v(code0_4) v(code0_5) v(code0_6) v(code0_7) v(code0_8) v(code0_9)
+ v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5) v(code1_6) v(code1_7) v(code1_8) v(code1_9)
+ v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5) v(code2_6) v(code2_7) v(code2_8) v(code2_9)
+ v(code3_0) v(code3_1) v(code3_2) v(code3_3) v(code3_4) v(code3_5) v(code3_6) v(code3_7) v(code3_8) v(code3_9)
+ v(code4_0) v(code4_1) v(code4_2) v(code4_3) v(code4_4) v(code4_5) v(code4_6) v(code4_7) v(code4_8) v(code4_9)
+ v(code5_0) v(code5_1) v(code5_2) v(code5_3) v(code5_4) v(code5_5) v(code5_6) v(code5_7) v(code5_8) v(code5_9)
+ v(code6_0) v(code6_1) v(code6_2) v(code6_3) v(code6_4) v(code6_5) v(code6_6) v(code6_7) v(code6_8) v(code6_9)
+ i(vcolumn0) i(vcolumn1) i(vcolumn2) i(vcolumn3) i(vcolumn4) i(vcolumn5) i(vcolumn6) i(vramp)

* LINE TIMING
* count 0 of line 0 starts on the first rising clock edge after reset, at 4 periods
* the trim DAC is a base of 512 steps plus the code
let period = 100e-9
let first = 4 * period
let line = 288 * period
let base = 512
let code0 = 128

* FINE STROBES OF LINE 0
* closed from count 30 of line 0 to count 10 of line 1, so the coarse strobes of both lines run
* and each column selects the same buses as in a line that converts
let closing = first + 30 * period
let closed = closing + 2e-9
let opening = first + line + 10 * period
let opened = opening + 2e-9
alter @vstrobe_enable[pwl] = [ 0 1 $&closing 1 $&closed 0 $&opening 0 $&opened 1 ]

* TRIM LINE 0
let halt = first + line + 5 * period
stop when time > $&halt
tran 20n 58.4u 0 $&max_step
let from = first + 31 * period
let to = from + 256 * period
let held = first + 28.75 * period
meas tran vdd_level find v(vdd) at=$&held
meas tran start0 find v(ramp0) at=$&from
meas tran end0 find v(ramp0) at=$&to
meas tran held0 find v(ramp0) at=$&held
meas tran held1 find v(ramp1) at=$&held
meas tran held2 find v(ramp2) at=$&held
meas tran held3 find v(ramp3) at=$&held
let span0 = end0 - start0
let step0 = (max(max(held1 - held0, held2 - held1), held3 - held2) + min(min(held1 - held0, held2 - held1), held3 - held2)) / 2
let code1 = floor((base + code0) * step0 / span0 - base + 0.5)
let code1 = code1 * (code1 gt 0) * (code1 lt 256) + 255 * (code1 gt 255)

let code = code1
let weight = 1
let bit = 0
while bit lt 8
  let level = vdd_level * (floor(code / weight) - 2 * floor(code / (2 * weight)))
  alter vtrim$&bit dc = $&level
  let weight = 2 * weight
  let bit = bit + 1
end

* JUDGED LINE 1
* a stop condition stays armed after it fires, so it is deleted before the resume
delete all
resume
echo "trim_code = $&code1"
let from = first + line + 31 * period
let to = from + 256 * period
let held = first + line + 28.75 * period
meas tran start1 find v(ramp0) at=$&from
meas tran end1 find v(ramp0) at=$&to
meas tran held0 find v(ramp0) at=$&held
meas tran held1 find v(ramp1) at=$&held
meas tran held2 find v(ramp2) at=$&held
meas tran held3 find v(ramp3) at=$&held
let step1 = (max(max(held1 - held0, held2 - held1), held3 - held2) + min(min(held1 - held0, held2 - held1), held3 - held2)) / 2
let trimmed_span_error_lsb = abs((end1 - start1) - step1) / (step1 / 256)
echo "trimmed_span_error_lsb = $&trimmed_span_error_lsb"

* DECISION TIMING
* at the simulator's own time points, which the table's 20 ns grid would blur
set wr_singlescale
set wr_vecnames
wrdata strobes.dat vdd strobe cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6

* TABLE
let qcolumn0 = integ(i(vcolumn0))
let qcolumn1 = integ(i(vcolumn1))
let qcolumn2 = integ(i(vcolumn2))
let qcolumn3 = integ(i(vcolumn3))
let qcolumn4 = integ(i(vcolumn4))
let qcolumn5 = integ(i(vcolumn5))
let qcolumn6 = integ(i(vcolumn6))
let qramp = integ(i(vramp))
linearize v(vdd) v(az_logic) v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(pix5) v(pix6) v(ramp0) v(ramp1) v(ramp2) v(ramp3)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6)
+ v(x0) v(xcolumn0.x2.out_x) v(xcolumn0.x2.out_r) v(xcolumn0.x2.in_x) v(xcolumn0.x2.in_r) v(xcolumn0.x2.latch_x) v(xcolumn0.x2.latch_r)
+ v(x1) v(xcolumn1.x2.out_x) v(xcolumn1.x2.out_r) v(xcolumn1.x2.in_x) v(xcolumn1.x2.in_r) v(xcolumn1.x2.latch_x) v(xcolumn1.x2.latch_r)
+ v(x2) v(xcolumn2.x2.out_x) v(xcolumn2.x2.out_r) v(xcolumn2.x2.in_x) v(xcolumn2.x2.in_r) v(xcolumn2.x2.latch_x) v(xcolumn2.x2.latch_r)
+ v(x3) v(xcolumn3.x2.out_x) v(xcolumn3.x2.out_r) v(xcolumn3.x2.in_x) v(xcolumn3.x2.in_r) v(xcolumn3.x2.latch_x) v(xcolumn3.x2.latch_r)
+ v(x4) v(xcolumn4.x2.out_x) v(xcolumn4.x2.out_r) v(xcolumn4.x2.in_x) v(xcolumn4.x2.in_r) v(xcolumn4.x2.latch_x) v(xcolumn4.x2.latch_r)
+ v(x5) v(xcolumn5.x2.out_x) v(xcolumn5.x2.out_r) v(xcolumn5.x2.in_x) v(xcolumn5.x2.in_r) v(xcolumn5.x2.latch_x) v(xcolumn5.x2.latch_r)
+ v(x6) v(xcolumn6.x2.out_x) v(xcolumn6.x2.out_r) v(xcolumn6.x2.in_x) v(xcolumn6.x2.in_r) v(xcolumn6.x2.latch_x) v(xcolumn6.x2.latch_r)
+ v(code0_0) v(code0_1) v(code0_2) v(code0_3) v(code0_4) v(code0_5) v(code0_6) v(code0_7) v(code0_8) v(code0_9)
+ v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5) v(code1_6) v(code1_7) v(code1_8) v(code1_9)
+ v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5) v(code2_6) v(code2_7) v(code2_8) v(code2_9)
+ v(code3_0) v(code3_1) v(code3_2) v(code3_3) v(code3_4) v(code3_5) v(code3_6) v(code3_7) v(code3_8) v(code3_9)
+ v(code4_0) v(code4_1) v(code4_2) v(code4_3) v(code4_4) v(code4_5) v(code4_6) v(code4_7) v(code4_8) v(code4_9)
+ v(code5_0) v(code5_1) v(code5_2) v(code5_3) v(code5_4) v(code5_5) v(code5_6) v(code5_7) v(code5_8) v(code5_9)
+ v(code6_0) v(code6_1) v(code6_2) v(code6_3) v(code6_4) v(code6_5) v(code6_6) v(code6_7) v(code6_8) v(code6_9)
+ qcolumn0 qcolumn1 qcolumn2 qcolumn3 qcolumn4 qcolumn5 qcolumn6 qramp
wrdata channel.dat vdd az_logic pix0 pix1 pix2 pix3 pix4 pix5 pix6 ramp0 ramp1 ramp2 ramp3
+ qcolumn0 qcolumn1 qcolumn2 qcolumn3 qcolumn4 qcolumn5 qcolumn6 qramp
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ x0 xcolumn0.x2.out_x xcolumn0.x2.out_r xcolumn0.x2.in_x xcolumn0.x2.in_r xcolumn0.x2.latch_x xcolumn0.x2.latch_r
+ x1 xcolumn1.x2.out_x xcolumn1.x2.out_r xcolumn1.x2.in_x xcolumn1.x2.in_r xcolumn1.x2.latch_x xcolumn1.x2.latch_r
+ x2 xcolumn2.x2.out_x xcolumn2.x2.out_r xcolumn2.x2.in_x xcolumn2.x2.in_r xcolumn2.x2.latch_x xcolumn2.x2.latch_r
+ x3 xcolumn3.x2.out_x xcolumn3.x2.out_r xcolumn3.x2.in_x xcolumn3.x2.in_r xcolumn3.x2.latch_x xcolumn3.x2.latch_r
+ x4 xcolumn4.x2.out_x xcolumn4.x2.out_r xcolumn4.x2.in_x xcolumn4.x2.in_r xcolumn4.x2.latch_x xcolumn4.x2.latch_r
+ x5 xcolumn5.x2.out_x xcolumn5.x2.out_r xcolumn5.x2.in_x xcolumn5.x2.in_r xcolumn5.x2.latch_x xcolumn5.x2.latch_r
+ x6 xcolumn6.x2.out_x xcolumn6.x2.out_r xcolumn6.x2.in_x xcolumn6.x2.in_r xcolumn6.x2.latch_x xcolumn6.x2.latch_r
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7 code5_8 code5_9
+ code6_0 code6_1 code6_2 code6_3 code6_4 code6_5 code6_6 code6_7 code6_8 code6_9

* SOLVER STATISTICS
rusage time traniter tranpoints accept rejected trantime loadtime
.endc
.end
