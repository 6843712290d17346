Oloramp column comparator recovery and lag

* A previous line leaves X 0.1 V above VREF (a column that crossed early on RAMP1) with its
* pixel at full scale. The judged line then runs the line timing of doc/line_timing.rst with
* its pixel in segment 1, and RAMP1 sweeps through the pixel level at a known count. A second,
* short run with a quiet previous line gives the settled state at count 12 for comparison.

.param period=100n edge=2n half={period/2-edge}
.param reset_level=1.4 full_scale=1.0 overdrive=1
.param line=40
.param slope={0.25/256}
.param crossing=100
.param signal={0.25 + crossing*slope}
.csparam line={line} crossing={crossing}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vreference vref_source 0 0.4
rreference vref_source vref 100
ibias vdd_bias ibias 4u
xreference ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* PIXEL MODEL
* full scale through the previous line, back to reset while X is clamped, then the signal
vpixel pixel_source 0 pwl(0 {reset_level-full_scale} {(line+1)*period} {reset_level-full_scale}
+ {(line+3.5)*period} {reset_level} {(line+13)*period} {reset_level}
+ {(line+15)*period} {reset_level-signal})
rpixel pixel_source pix 5k
cline pix 0 1p

* BUSES
* held at their starts, except RAMP1, which sweeps in the previous line far enough to carry
* X 0.1 V past VREF and sweeps again from count 30 of the judged line
vbus0 bus0_source 0 0.40
vbus1 bus1_source 0 pwl(0 0.65 {6*period} 0.65 {30*period} {0.65+overdrive*0.22}
+ {(line+1)*period} {0.65+overdrive*0.22} {(line+3)*period} 0.65 {(line+30)*period} 0.65
+ {(line+286)*period} 0.90)
vbus2 bus2_source 0 0.90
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
* previous line: auto-zero on RAMP1 to count 5, then conversion on RAMP1
* judged line: RAMP0 from 0.5, RAMP2 from 12.5, RAMP1 (crossed) from 21.5 to the end
* strobes every count in the previous line, then at 21, 27 and 32 to 287
vaz az_source 0 pwl(0 {vdd} {5*period} {vdd} {5*period+edge} 0
+ {line*period} 0 {line*period+edge} {vdd} {(line+8)*period} {vdd} {(line+8)*period+edge} 0)
vazo azo_source 0 pwl(0 {vdd} {5*period} {vdd} {5*period+edge} 0
+ {line*period} 0 {line*period+edge} {vdd} {(line+12)*period} {vdd} {(line+12)*period+edge} 0)
veq eq_source 0 pwl(0 {vdd} {5*period} {vdd} {5*period+edge} 0
+ {line*period} 0 {line*period+edge} {vdd} {(line+4.5)*period} {vdd} {(line+4.5)*period+edge} 0
+ {(line+12.5)*period} 0 {(line+12.5)*period+edge} {vdd} {(line+16.5)*period} {vdd} {(line+16.5)*period+edge} 0
+ {(line+21.5)*period} 0 {(line+21.5)*period+edge} {vdd} {(line+22)*period} {vdd} {(line+22)*period+edge} 0
+ {(line+27.5)*period} 0 {(line+27.5)*period+edge} {vdd} {(line+28)*period} {vdd} {(line+28)*period+edge} 0)
vsel0 sel0_source 0 pwl(0 0 {(line+0.5)*period} 0 {(line+0.5)*period+edge} {vdd}
+ {(line+12.5)*period} {vdd} {(line+12.5)*period+edge} 0)
vsel1 sel1_source 0 pwl(0 {vdd} {(line+0.5)*period} {vdd} {(line+0.5)*period+edge} 0
+ {(line+21.5)*period} 0 {(line+21.5)*period+edge} {vdd})
vsel2 sel2_source 0 pwl(0 0 {(line+12.5)*period} 0 {(line+12.5)*period+edge} {vdd}
+ {(line+21.5)*period} {vdd} {(line+21.5)*period+edge} 0)
vsel3 sel3_source 0 0
vsweep previous_strobe 0 pulse(0 {vdd} {6*period} {edge} {edge} {half} {period} {line-6})
vcoarse coarse_strobe previous_strobe pwl(0 0 {(line+21)*period} 0 {(line+21)*period+edge} {vdd}
+ {(line+21.5)*period} {vdd} {(line+21.5)*period+edge} 0
+ {(line+27)*period} 0 {(line+27)*period+edge} {vdd} {(line+27.5)*period} {vdd} {(line+27.5)*period+edge} 0)
vfine strobe_source coarse_strobe pulse(0 {vdd} {(line+32)*period} {edge} {edge} {half} {period} 256)
raz az_source az 1k
razo azo_source azo 1k
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k
rsel3 sel3_source sel3 1k
req eq_source eq 1k
rclk strobe_source clk 1k

* COLUMN
xcolumn vdd 0 ibias vref pix ramp0 ramp1 ramp2 ramp3 sel0 sel1 sel2 sel3 az azo eq clk cmp x rsel column

.nodeset v(xcolumn.x2.hold)=0 v(xcolumn.x2.hold_b)={vdd}

.control
set num_threads=1
let start = line * 100n
let stored = start + 12 * 100n

* QUIET PREVIOUS LINE
alterparam overdrive=0
reset
save v(xcolumn.x2.out_x) v(xcolumn.x2.out_r)
let quiet_end = stored + 10n
tran 0.25n $&quiet_end 0 0.25n
let out_difference = v(xcolumn.x2.out_x) - v(xcolumn.x2.out_r)
meas tran quiet_out find out_difference at=$&stored
set quiet_out = $&quiet_out

* OVERDRIVEN PREVIOUS LINE
alterparam overdrive=1
reset
save v(cmp) v(x) v(xcolumn.x2.out_x) v(xcolumn.x2.out_r) v(xcolumn.x2.latch_x) v(xcolumn.x2.latch_r)
* a 1 ns step lets the latch regenerate between two steps, and at ff_hot that misreads
* inputs of several millivolts
let judged_end = start + 150 * 100n
tran 0.25n $&judged_end 0 0.25n
let out_difference = v(xcolumn.x2.out_x) - v(xcolumn.x2.out_r)
let latch_difference = v(xcolumn.x2.latch_x) - v(xcolumn.x2.latch_r)
meas tran overdriven_x_mv find v(x) at=$&start
meas tran overdriven_out find out_difference at=$&start
meas tran stored_out find out_difference at=$&stored
meas tran stored_x find v(x) at=$&stored
meas tran stored_latch find latch_difference at=$&stored

* MEASURE
* the preamp gain comes from the fine sweep, five counts each side of the crossing, where X
* ramps slowly and the preamp lags it by a fixed delay
let crossing_time = start + (30 + crossing) * 100n
let before = crossing_time - 5 * 100n
let after = crossing_time + 5 * 100n
meas tran out_before find out_difference at=$&before
meas tran out_after find out_difference at=$&after
meas tran x_before find v(x) at=$&before
meas tran x_after find v(x) at=$&after
let preamp_gain = (out_before - out_after) / (x_after - x_before)
let recovery_residue_mv = 1000 * abs(stored_out - $quiet_out) / preamp_gain

* each strobe is read 45 ns after it rises, where the control block samples it
let strobe = 0
let crossed = -1
while strobe lt 118
  let read = start + (32 + strobe) * 100n + 45n
  meas tran decision find v(cmp) at=$&read
  if decision gt 0.9
    let crossed = strobe
    break
  end
  let strobe = strobe + 1
end
if crossed lt 0
  echo "Error: no strobe of the sweep read crossed"
end
let lag_counts = (32 + crossed) - (30 + crossing)

* lags of X, the preamp outputs and the latch inputs through their levels at count 12, each
* sampled just before a strobe, where the latch kick on them has died away
let count = 100
let x_through = 0
let out_through = 0
let latch_through = 0
let x_last = 0
let out_last = 0
let latch_last = 0
while count lt 145
  let sample = start + (count + 0.97) * 100n
  meas tran x_now find v(x) at=$&sample
  meas tran out_now find out_difference at=$&sample
  meas tran latch_now find latch_difference at=$&sample
  let x_now = x_now - stored_x
  let out_now = stored_out - out_now
  let latch_now = stored_latch - latch_now
  if x_through eq 0
    if x_now ge 0
      let x_through = count + 0.97 - x_now / (x_now - x_last)
    end
  end
  if out_through eq 0
    if out_now ge 0
      let out_through = count + 0.97 - out_now / (out_now - out_last)
    end
  end
  if latch_through eq 0
    if latch_now ge 0
      let latch_through = count + 0.97 - latch_now / (latch_now - latch_last)
    end
  end
  let x_last = x_now
  let out_last = out_now
  let latch_last = latch_now
  let count = count + 1
end
let preamp_lag_counts = out_through - x_through
let latch_lag_counts = latch_through - x_through
let decision_delay_counts = 32 + crossed - latch_through
let x_error_counts = x_through - (30 + crossing)

let overdriven_x_mv = 1000 * (overdriven_x_mv - 0.4)

echo "x_error_counts = $&x_error_counts"
echo "overdriven_x_mv = $&overdriven_x_mv"
echo "overdriven_out_v = $&overdriven_out"
echo "preamp_gain = $&preamp_gain"
echo "preamp_lag_counts = $&preamp_lag_counts"
echo "latch_lag_counts = $&latch_lag_counts"
echo "decision_delay_counts = $&decision_delay_counts"
echo "recovery_residue_mv = $&recovery_residue_mv"
echo "crossing_strobe = $&crossed"
echo "lag_counts = $&lag_counts"
.endc
.end
