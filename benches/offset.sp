Oloramp column residual offset after auto-zero

* The column runs the line timing with every bus held at its start. After the output offset
* storage opens, the pixel sits 5 mV below its reset level and then rises slowly through it,
* 10 mV over 160 strobes (0.06 mV a count), so X rises through VREF as it does in a conversion.
* The pixel level at which the comparator first reads crossed, less the reset level, is the
* residual offset referred to the pixel. The direction matters because latch kickback leaves
* the comparator with some hysteresis at X.

* the KLU solver takes about half the solve time of the default one in these transients
.option klu

.param period=100n edge=2n half={period/2-edge}
.param reset_level=1.4 sweep=5m strobes=160

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vreference vref_source 0 0.4
rreference vref_source vref 100
ibias vdd ibias 4u
xreference ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* PIXEL MODEL
vpixel pixel_source 0 pwl(0 {reset_level} {13*period} {reset_level} {15*period} {reset_level-sweep}
+ {32*period} {reset_level-sweep} {(32+strobes)*period} {reset_level+sweep})
rpixel pixel_source pix 5k
cline pix 0 1p

* HELD BUSES
vbus0 bus0_source 0 0.40
vbus1 bus1_source 0 0.65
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
* auto-zero, then segment 0 through the coarse steps RAMP2 and RAMP1
vaz az_source 0 pwl(0 {vdd} {8*period} {vdd} {8*period+edge} 0)
vazo azo_source 0 pwl(0 {vdd} {12*period} {vdd} {12*period+edge} 0)
vsel0 sel0_source 0 pwl(0 {vdd} {12.5*period} {vdd} {12.5*period+edge} 0 {27.5*period} 0 {27.5*period+edge} {vdd})
vsel1 sel1_source 0 pwl(0 0 {21.5*period} 0 {21.5*period+edge} {vdd} {27.5*period} {vdd} {27.5*period+edge} 0)
vsel2 sel2_source 0 pwl(0 0 {12.5*period} 0 {12.5*period+edge} {vdd} {21.5*period} {vdd} {21.5*period+edge} 0)
vsel3 sel3_source 0 0
veq eq_source 0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+ {12.5*period} 0 {12.5*period+edge} {vdd} {16.5*period} {vdd} {16.5*period+edge} 0
+ {21.5*period} 0 {21.5*period+edge} {vdd} {22*period} {vdd} {22*period+edge} 0
+ {27.5*period} 0 {27.5*period+edge} {vdd} {28*period} {vdd} {28*period+edge} 0)
vcoarse coarse_strobe 0 pwl(0 0 {21*period} 0 {21*period+edge} {vdd} {21.5*period} {vdd} {21.5*period+edge} 0
+ {27*period} 0 {27*period+edge} {vdd} {27.5*period} {vdd} {27.5*period+edge} 0)
vfine clk_source coarse_strobe pulse(0 {vdd} {32*period} {edge} {edge} {half} {period} {strobes})
raz az_source az 1k
razo azo_source azo 1k
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k
rsel3 sel3_source sel3 1k
req eq_source eq 1k
rclk clk_source clk 1k

* COLUMN
xcolumn vdd 0 ibias vref pix ramp0 ramp1 ramp2 ramp3 sel0 sel1 sel2 sel3 az azo eq clk cmp x rsel column

* the output latch is bistable while the comparator rests, so its state is suggested
.nodeset v(xcolumn.x2.hold)=0 v(xcolumn.x2.hold_b)={vdd}

.control
set num_threads=1
save v(cmp) v(pix) v(x)

* SWEEP
* From the first fine strobe on, the transient stops once the output rises and runs on past the
* read of that strobe; the rest of the sweep is not simulated, since the first crossed strobe is
* all that is measured. A rise that the read does not confirm (a false state while a close
* decision regenerates) sends the transient on to the next rise.
let period = 100n
let first = 32 * period
let end = 19.3u
let strobe = 0
let crossed = -1
stop when time > $&first
tran 1n 19.3u 0 1n
delete all
stop when v(cmp) > 0.8
resume
let finished = 0
while finished eq 0
  delete all
  let now = time[length(time) - 1]
  if now ge end - 1n
    let finished = 1
  else
    * just past the read of the strobe under way, or of the next one if that read has passed
    let halt = first + floor((now - first) / period) * period + 50n
    if halt le now
      let halt = halt + period
    end
    stop when time > $&halt
    resume
    delete all
    let simulated = time[length(time) - 1]
    while strobe lt 160
      let read = first + strobe * period + 45n
      if read gt simulated
        break
      end
      meas tran decision find v(cmp) at=$&read
      if decision gt 0.8
        let crossed = strobe
        let finished = 1
        break
      end
      let strobe = strobe + 1
    end
    if finished eq 0
      stop when v(cmp) > 0.8
      resume
    end
  end
end

* MEASURE
* each strobe is read 45 ns after it rises, where the control block samples it, because the
* output latch can show a nanosecond-long false state while a close decision regenerates
if crossed lt 0
  echo "Error: no strobe of the sweep read crossed"
end
meas tran pixel_reset find v(pix) at=1u
let at = first + crossed * period
meas tran pixel_flip find v(pix) at=$&at
let offset_mv = 1000 * (pixel_flip - pixel_reset)
echo "crossing_strobe = $&crossed"
echo "residual_offset_mv = $&offset_mv"
.endc
.end
