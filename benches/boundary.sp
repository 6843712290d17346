Oloramp coarse decisions beside the segment boundaries with a three-sigma preamp offset

* Twelve columns run the coarse steps of the line timing on held buses. Each boundary (256,
* 512 and 768 LSB) has four columns: the pixel 3 LSB below and 3 LSB above it, each with the
* preamp offset at plus and minus three sigma. The offset is set on the X-side input devices
* of the preamp by moving their threshold, so it is stored by auto-zero like a real one and
* comes back on the latch inputs while EQ shorts the preamp outputs. benches/boundary.py finds
* those devices in the column's netlist, schematic or extracted, and writes their alter lines
* in place of X-SIDE DEVICES. Each column is read at
* the strobe that decides its boundary: the first strobe for 512, the second for 256 and 768.

* the KLU solver takes about half the solve time of the default one in these transients
.option klu

.param period=100n edge=2n reset_level=1.4 lsb={0.25/256} beside=3
.param low1={reset_level-(256-beside)*lsb} high1={reset_level-(256+beside)*lsb}
.param low2={reset_level-(512-beside)*lsb} high2={reset_level-(512+beside)*lsb}
.param low3={reset_level-(768-beside)*lsb} high3={reset_level-(768+beside)*lsb}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vreference vref_source 0 0.4
rreference vref_source vref 100
ibias vdd ibias 4u
xreference ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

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
* RAMP0 through auto-zero, RAMP2 from 12.5, then RAMP1 (boundary 256) or RAMP3 (768) from
* 21.5, as the control block selects them when the first decision is right
vaz az_source 0 pwl(0 {vdd} {8*period} {vdd} {8*period+edge} 0)
vazo azo_source 0 pwl(0 {vdd} {12*period} {vdd} {12*period+edge} 0)
veq eq_source 0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+ {12.5*period} 0 {12.5*period+edge} {vdd} {16.5*period} {vdd} {16.5*period+edge} 0
+ {21.5*period} 0 {21.5*period+edge} {vdd} {22*period} {vdd} {22*period+edge} 0)
vclk clk_source 0 pwl(0 0 {21*period} 0 {21*period+edge} {vdd} {21.5*period} {vdd} {21.5*period+edge} 0
+ {27*period} 0 {27*period+edge} {vdd} {27.5*period} {vdd} {27.5*period+edge} 0)
vramp0 ramp0_source 0 pwl(0 {vdd} {12.5*period} {vdd} {12.5*period+edge} 0)
vramp2_coarse ramp2_coarse_source 0 pwl(0 0 {12.5*period} 0 {12.5*period+edge} {vdd} {21.5*period} {vdd} {21.5*period+edge} 0)
vramp2 ramp2_source 0 pwl(0 0 {12.5*period} 0 {12.5*period+edge} {vdd})
vsecond second_source 0 pwl(0 0 {21.5*period} 0 {21.5*period+edge} {vdd})
vidle idle 0 0
raz az_source az 1k
razo azo_source azo 1k
req eq_source eq 1k
rclk clk_source clk 1k
rramp0 ramp0_source ramp0_select 1k
rramp2_coarse ramp2_coarse_source ramp2_coarse 1k
rramp2 ramp2_source ramp2_select 1k
rsecond second_source second_select 1k

* PIXEL MODELS
* source followers with 5 kOhm output resistance on 1 pF, stepping during counts 13 to 15
.subckt pixel pix level=1.4
vpixel source 0 pwl(0 1.4 {13*100n} 1.4 {15*100n} {level})
rpixel source pix 5k
cline pix 0 1p
.ends

xpixel_low1_plus pix_low1_plus pixel level={low1}
xpixel_low1_minus pix_low1_minus pixel level={low1}
xpixel_high1_plus pix_high1_plus pixel level={high1}
xpixel_high1_minus pix_high1_minus pixel level={high1}
xpixel_low2_plus pix_low2_plus pixel level={low2}
xpixel_low2_minus pix_low2_minus pixel level={low2}
xpixel_high2_plus pix_high2_plus pixel level={high2}
xpixel_high2_minus pix_high2_minus pixel level={high2}
xpixel_low3_plus pix_low3_plus pixel level={low3}
xpixel_low3_minus pix_low3_minus pixel level={low3}
xpixel_high3_plus pix_high3_plus pixel level={high3}
xpixel_high3_minus pix_high3_minus pixel level={high3}

* COLUMNS
* boundary 256: RAMP0, RAMP2, RAMP1
xlow1_plus vdd 0 ibias vref pix_low1_plus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_low1_plus x_low1_plus rsel_low1_plus column
xlow1_minus vdd 0 ibias vref pix_low1_minus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_low1_minus x_low1_minus rsel_low1_minus column
xhigh1_plus vdd 0 ibias vref pix_high1_plus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_high1_plus x_high1_plus rsel_high1_plus column
xhigh1_minus vdd 0 ibias vref pix_high1_minus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_high1_minus x_high1_minus rsel_high1_minus column
* boundary 512: RAMP0, RAMP2 (decided at the first strobe)
xlow2_plus vdd 0 ibias vref pix_low2_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_select idle az azo eq clk cmp_low2_plus x_low2_plus rsel_low2_plus column
xlow2_minus vdd 0 ibias vref pix_low2_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_select idle az azo eq clk cmp_low2_minus x_low2_minus rsel_low2_minus column
xhigh2_plus vdd 0 ibias vref pix_high2_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_select idle az azo eq clk cmp_high2_plus x_high2_plus rsel_high2_plus column
xhigh2_minus vdd 0 ibias vref pix_high2_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_select idle az azo eq clk cmp_high2_minus x_high2_minus rsel_high2_minus column
* boundary 768: RAMP0, RAMP2, RAMP3
xlow3_plus vdd 0 ibias vref pix_low3_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_low3_plus x_low3_plus rsel_low3_plus column
xlow3_minus vdd 0 ibias vref pix_low3_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_low3_minus x_low3_minus rsel_low3_minus column
xhigh3_plus vdd 0 ibias vref pix_high3_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_high3_plus x_high3_plus rsel_high3_plus column
xhigh3_minus vdd 0 ibias vref pix_high3_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_high3_minus x_high3_minus rsel_high3_minus column


.control
set num_threads=1

* PREAMP OFFSET
* X-side input device of the preamp, pfet_01v8_lvt W=8 L=2: 10.89 mV um over 4 um is 2.72 mV
* a device, so the pair's difference has 3.85 mV sigma and three sigma is 11.55 mV
let offset = 3 * sqrt(2) * 10.89e-3 / sqrt(8 * 2)
let offset_mv = 1000 * offset
echo "preamp_offset_mv = $&offset_mv"
* X-SIDE DEVICES

save v(vdd) v(cmp_low1_plus) v(cmp_low1_minus) v(cmp_high1_plus) v(cmp_high1_minus)
+ v(cmp_low2_plus) v(cmp_low2_minus) v(cmp_high2_plus) v(cmp_high2_minus)
+ v(cmp_low3_plus) v(cmp_low3_minus) v(cmp_high3_plus) v(cmp_high3_minus)
* the latch regenerates within a nanosecond, and a 1 ns step can pass over its decision
tran 0.5n 2.8u 0 0.5n

* DECISIONS
* read 45 ns after the strobe rises, where the control block samples them; a pixel below
* a boundary must read crossed (high) on the bus that starts at that boundary
meas tran supply find v(vdd) at=1u
let half = supply / 2
let wrong = 0
foreach name low1_plus low1_minus high1_plus high1_minus low3_plus low3_minus high3_plus high3_minus
  meas tran decision_$name find v(cmp_$name) at=2.745u
end
foreach name low2_plus low2_minus high2_plus high2_minus
  meas tran decision_$name find v(cmp_$name) at=2.145u
end
foreach name low1_plus low1_minus low2_plus low2_minus low3_plus low3_minus
  let wrong = wrong + (decision_$name lt half)
end
foreach name high1_plus high1_minus high2_plus high2_minus high3_plus high3_minus
  let wrong = wrong + (decision_$name gt half)
end
echo "wrong_decisions = $&wrong"
.endc
.end
