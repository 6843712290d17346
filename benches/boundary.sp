Oloramp coarse decisions and thresholds beside the segment boundaries with a three-sigma preamp offset

* Twelve columns run the coarse steps of the line timing on held buses with the pixel 3 LSB
* below and above each boundary (256, 512 and 768 LSB), each with the preamp offset at plus
* and minus three sigma, and are read at the strobe that decides their boundary: the first
* strobe for 512, the second for 256 and 768. Twelve more, in pairs with the pixel 0.75 LSB
* below and above each boundary, stay on the bus that starts at their boundary through the
* fine phase, where it is held at its start. The latch input difference of a pair just before
* a strobe, interpolated to zero between the two pixel levels, gives the column's threshold at
* that strobe (benches/boundary.py). The offset is set on the X-side input devices of the
* preamp by moving their threshold, so it is stored by auto-zero like a real one and comes
* back on the latch inputs while EQ shorts the preamp outputs. benches/boundary.py finds
* those devices and the latch input nodes in the column's netlist, schematic or extracted, and
* writes them in place of X-SIDE DEVICES and LATCH NODES.

* the KLU solver takes about half the solve time of the default one in these transients
.option klu

* LINE TIMING
* in counts of the clock; EQ closes at every mux switch after auto-zero
.param eq_open_reset=4.5 az_open=8 azo_open=12
.param settle_mux=12.5 pixel_step=13 pixel_settled=15 eq_open_settle=16.5
.param first_strobe=21 second_mux=21.5 eq_open_second=22
.param second_strobe=27 fine_mux=27.5 eq_open_fine=28
.param fine_strobe=32 start_strobes=3 late_strobe=40 last_strobe=42
.param read_delay=0.45
.csparam first_strobe={first_strobe} second_strobe={second_strobe} fine_strobe={fine_strobe}
.csparam start_strobes={start_strobes} late_strobe={late_strobe} last_strobe={last_strobe}
.csparam read_delay={read_delay} az_open={az_open}

.param period=100n edge=2n reset_level=1.4 lsb={0.25/256} beside=3 near=0.75
.param low1={reset_level-(256-beside)*lsb} high1={reset_level-(256+beside)*lsb}
.param low2={reset_level-(512-beside)*lsb} high2={reset_level-(512+beside)*lsb}
.param low3={reset_level-(768-beside)*lsb} high3={reset_level-(768+beside)*lsb}
.param below1={reset_level-(256-near)*lsb} above1={reset_level-(256+near)*lsb}
.param below2={reset_level-(512-near)*lsb} above2={reset_level-(512+near)*lsb}
.param below3={reset_level-(768-near)*lsb} above3={reset_level-(768+near)*lsb}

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
* RAMP0 through auto-zero, RAMP2 from the settle mux, then RAMP1 (boundary 256) or RAMP3 (768)
* from the second mux, as the control block selects them when the first decision is right.
* Both columns of a threshold pair run the sequence of a level just above their boundary, so
* that they share one history and sweep the bus that starts at that boundary. The pair of 512
* therefore takes RAMP3 after its first strobe and RAMP2 again at the fine mux. A column that
* took RAMP1 there instead reads its late strobes about 0.4 LSB away at tt, which the
* interpolation between the two would take for gain.
vaz az_source 0 pwl(0 {vdd} {az_open*period} {vdd} {az_open*period+edge} 0)
vazo azo_source 0 pwl(0 {vdd} {azo_open*period} {vdd} {azo_open*period+edge} 0)
veq eq_source 0 pwl(0 {vdd} {eq_open_reset*period} {vdd} {eq_open_reset*period+edge} 0
+ {settle_mux*period} 0 {settle_mux*period+edge} {vdd} {eq_open_settle*period} {vdd} {eq_open_settle*period+edge} 0
+ {second_mux*period} 0 {second_mux*period+edge} {vdd} {eq_open_second*period} {vdd} {eq_open_second*period+edge} 0
+ {fine_mux*period} 0 {fine_mux*period+edge} {vdd} {eq_open_fine*period} {vdd} {eq_open_fine*period+edge} 0)
vclk_coarse coarse_clock 0 pwl(0 0 {first_strobe*period} 0 {first_strobe*period+edge} {vdd}
+ {(first_strobe+0.5)*period} {vdd} {(first_strobe+0.5)*period+edge} 0
+ {second_strobe*period} 0 {second_strobe*period+edge} {vdd}
+ {(second_strobe+0.5)*period} {vdd} {(second_strobe+0.5)*period+edge} 0)
vclk_fine clk_source coarse_clock pulse(0 {vdd} {fine_strobe*period} {edge} {edge} {period/2-edge} {period}
+ {last_strobe-fine_strobe+1})
vramp0 ramp0_source 0 pwl(0 {vdd} {settle_mux*period} {vdd} {settle_mux*period+edge} 0)
vramp2_coarse ramp2_coarse_source 0 pwl(0 0 {settle_mux*period} 0 {settle_mux*period+edge} {vdd}
+ {second_mux*period} {vdd} {second_mux*period+edge} 0)
vramp2 ramp2_source 0 pwl(0 0 {settle_mux*period} 0 {settle_mux*period+edge} {vdd})
vramp2_fine ramp2_fine_source 0 pwl(0 0 {settle_mux*period} 0 {settle_mux*period+edge} {vdd}
+ {second_mux*period} {vdd} {second_mux*period+edge} 0 {fine_mux*period} 0 {fine_mux*period+edge} {vdd})
vsecond second_source 0 pwl(0 0 {second_mux*period} 0 {second_mux*period+edge} {vdd})
vsecond_only second_only_source 0 pwl(0 0 {second_mux*period} 0 {second_mux*period+edge} {vdd}
+ {fine_mux*period} {vdd} {fine_mux*period+edge} 0)
vidle idle 0 0
raz az_source az 1k
razo azo_source azo 1k
req eq_source eq 1k
rclk clk_source clk 1k
rramp0 ramp0_source ramp0_select 1k
rramp2_coarse ramp2_coarse_source ramp2_coarse 1k
rramp2 ramp2_source ramp2_select 1k
rramp2_fine ramp2_fine_source ramp2_fine 1k
rsecond second_source second_select 1k
rsecond_only second_only_source second_only 1k

* PIXEL MODELS
* source followers with 5 kOhm output resistance on 1 pF
.subckt pixel pix level=1.4
vpixel source 0 pwl(0 {reset_level} {pixel_step*period} {reset_level} {pixel_settled*period} {level})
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

xpixel_below1_plus pix_below1_plus pixel level={below1}
xpixel_below1_minus pix_below1_minus pixel level={below1}
xpixel_above1_plus pix_above1_plus pixel level={above1}
xpixel_above1_minus pix_above1_minus pixel level={above1}
xpixel_below2_plus pix_below2_plus pixel level={below2}
xpixel_below2_minus pix_below2_minus pixel level={below2}
xpixel_above2_plus pix_above2_plus pixel level={above2}
xpixel_above2_minus pix_above2_minus pixel level={above2}
xpixel_below3_plus pix_below3_plus pixel level={below3}
xpixel_below3_minus pix_below3_minus pixel level={below3}
xpixel_above3_plus pix_above3_plus pixel level={above3}
xpixel_above3_minus pix_above3_minus pixel level={above3}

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
* threshold pairs of 256: RAMP0, RAMP2, RAMP1
xbelow1_plus vdd 0 ibias vref pix_below1_plus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_below1_plus x_below1_plus rsel_below1_plus column
xbelow1_minus vdd 0 ibias vref pix_below1_minus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_below1_minus x_below1_minus rsel_below1_minus column
xabove1_plus vdd 0 ibias vref pix_above1_plus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_above1_plus x_above1_plus rsel_above1_plus column
xabove1_minus vdd 0 ibias vref pix_above1_minus ramp0 ramp1 ramp2 ramp3 ramp0_select second_select ramp2_coarse idle az azo eq clk cmp_above1_minus x_above1_minus rsel_above1_minus column
* threshold pairs of 512: RAMP0, RAMP2, RAMP3, RAMP2
xbelow2_plus vdd 0 ibias vref pix_below2_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_fine second_only az azo eq clk cmp_below2_plus x_below2_plus rsel_below2_plus column
xbelow2_minus vdd 0 ibias vref pix_below2_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_fine second_only az azo eq clk cmp_below2_minus x_below2_minus rsel_below2_minus column
xabove2_plus vdd 0 ibias vref pix_above2_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_fine second_only az azo eq clk cmp_above2_plus x_above2_plus rsel_above2_plus column
xabove2_minus vdd 0 ibias vref pix_above2_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_fine second_only az azo eq clk cmp_above2_minus x_above2_minus rsel_above2_minus column
* threshold pairs of 768: RAMP0, RAMP2, RAMP3
xbelow3_plus vdd 0 ibias vref pix_below3_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_below3_plus x_below3_plus rsel_below3_plus column
xbelow3_minus vdd 0 ibias vref pix_below3_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_below3_minus x_below3_minus rsel_below3_minus column
xabove3_plus vdd 0 ibias vref pix_above3_plus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_above3_plus x_above3_plus rsel_above3_plus column
xabove3_minus vdd 0 ibias vref pix_above3_minus ramp0 ramp1 ramp2 ramp3 ramp0_select idle ramp2_coarse second_select az azo eq clk cmp_above3_minus x_above3_minus rsel_above3_minus column


.control
set num_threads=1

* PREAMP OFFSET
* X-side input device of the preamp, pfet_01v8_lvt W=8 L=2: 10.89 mV um over 4 um is 2.72 mV
* a device, so the pair's difference has 3.85 mV sigma and three sigma is 11.55 mV
let offset = 3 * sqrt(2) * 10.89e-3 / sqrt(8 * 2)
let offset_mv = 1000 * offset
echo "preamp_offset_mv = $&offset_mv"
* X-SIDE DEVICES
* LATCH NODES

set decided = ( low1_plus low1_minus high1_plus high1_minus low2_plus low2_minus high2_plus high2_minus low3_plus low3_minus high3_plus high3_minus )
set pairs = ( below1_plus below1_minus above1_plus above1_minus below2_plus below2_minus above2_plus above2_minus below3_plus below3_minus above3_plus above3_minus )
save v(vdd) v(vref)
foreach name $decided
  save v(cmp_$name)
end
foreach name $pairs
  set latch_x_path = "x{$name}.{$latch_x}"
  set latch_r_path = "x{$name}.{$latch_r}"
  save v(pix_$name) v(x_$name) v($latch_x_path) v($latch_r_path)
end
* the latch regenerates within a nanosecond, and a 1 ns step can pass over its decision
let stop = (last_strobe + 1) * 100n
tran 0.5n $&stop 0 0.5n

* DECISIONS
* read 45 ns after the strobe rises, where the control block samples them; a pixel below
* a boundary must read crossed (high) on the bus that starts at that boundary
meas tran supply find v(vdd) at=1u
let half = supply / 2
let wrong = 0
let first_read = (first_strobe + read_delay) * 100n
let second_read = (second_strobe + read_delay) * 100n
foreach name low1_plus low1_minus high1_plus high1_minus low3_plus low3_minus high3_plus high3_minus
  meas tran decision_$name find v(cmp_$name) at=$&second_read
end
foreach name low2_plus low2_minus high2_plus high2_minus
  meas tran decision_$name find v(cmp_$name) at=$&first_read
end
foreach name low1_plus low1_minus low2_plus low2_minus low3_plus low3_minus
  let wrong = wrong + (decision_$name lt half)
end
foreach name high1_plus high1_minus high2_plus high2_minus high3_plus high3_minus
  let wrong = wrong + (decision_$name gt half)
end
echo "wrong_decisions = $&wrong"

* THRESHOLD SAMPLES
* pixel, X, VREF and the latch input difference of every pair column 2 ns before each strobe
* rises, where the kick of the strobe before has died away; the pixel's reset level is read
* just before AZ opens
let reset_read = az_open * 100n - 2n
foreach name $pairs
  meas tran reset_pixel find v(pix_$name) at=$&reset_read
  echo "reset $name $&reset_pixel"
end
let strobes = 0 * vector(3 + start_strobes + last_strobe - late_strobe)
let phases = 0 * vector(3 + start_strobes + last_strobe - late_strobe)
let strobes[0] = first_strobe
let strobes[1] = second_strobe
let count = 0
while count lt start_strobes
  let strobes[2 + count] = fine_strobe + count
  let phases[2 + count] = 1
  let count = count + 1
end
let count = 0
while count le last_strobe - late_strobe
  let strobes[2 + start_strobes + count] = late_strobe + count
  let phases[2 + start_strobes + count] = 2
  let count = count + 1
end
set phase_names = ( coarse start late )
foreach name $pairs
  set latch_x_path = "x{$name}.{$latch_x}"
  set latch_r_path = "x{$name}.{$latch_r}"
  let latch_difference = v($latch_x_path) - v($latch_r_path)
  let index = 0
  while index lt 3 + start_strobes + last_strobe - late_strobe
    let strobe = strobes[index]
    let phase = phases[index] + 1
    set phase_name = $phase_names[$&phase]
    let read = strobe * 100n - 2n
    meas tran pixel_now find v(pix_$name) at=$&read
    meas tran x_now find v(x_$name) at=$&read
    meas tran vref_now find v(vref) at=$&read
    meas tran latch_now find latch_difference at=$&read
    echo "strobe $name $&strobe $phase_name $&pixel_now $&x_now $&vref_now $&latch_now"
    let index = index + 1
  end
end
.endc
.end
