Oloramp ramp generator parameters for the channel model

* The generator is held for 3 us and then runs for 258 counts, as in a line. The first run at
* code 128 gives the span of RAMP0 over exactly 256 counts, from one count after RUN rises,
* and the held steps between the four buses. The target step is the middle of the largest and
* smallest held step, which leaves the three boundaries equal and opposite errors at most. The
* trim DAC's law (a base of 512 steps plus the code) gives the code for span = target, and a
* check run at that code is written out for
* benches/model.py. Where the check still misses by more than a code step, the law is applied
* once more from the check run and that code is written out too.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp

.param period=100n edge=2n start=3u

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 4u
vreference vref_source 0 0.4
rreference vref_source vref 100

* PINS
vrun run_source 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+258*period} {vdd} {start+258*period+edge} 0)
rrun run_source run 1k
* code 128 for the first run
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

* GENERATOR AND BUSES
* each bus carries its wire and the gates of the columns on it
xramp vdd 0 ibias vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 run bus0 bus1 bus2 bus3 ramp_generator
xbus0 bus0 ramp0 bus_wire
xbus1 bus1 ramp1 bus_wire
xbus2 bus2 ramp2 bus_wire
xbus3 bus3 ramp3 bus_wire
ccolumns0 ramp0 0 1p
ccolumns1 ramp1 0 1p
ccolumns2 ramp2 0 1p
ccolumns3 ramp3 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(ramp0) v(ramp1) v(ramp2) v(ramp3)
let base = 512

* FIRST RUN AT CODE 128
* only the span is read here, within 0.1 LSB of what 20 ns steps give
tran 50n 30u
meas tran supply find v(vdd) at=1u
meas tran held0 find v(ramp0) at=2.9u
meas tran held1 find v(ramp1) at=2.9u
meas tran held2 find v(ramp2) at=2.9u
meas tran held3 find v(ramp3) at=2.9u
meas tran start0 find v(ramp0) at=3.1u
meas tran end0 find v(ramp0) at=28.7u
let step = (max(max(held1 - held0, held2 - held1), held3 - held2) + min(min(held1 - held0, held2 - held1), held3 - held2)) / 2
let span = end0 - start0
let code = floor((base + 128) * step / span - base + 0.5)
let code = code * (code gt 0) * (code lt 256) + 255 * (code gt 255)
set code = "$&code"
echo "law_code = $code"
set supply = "$&supply"
destroy all

* CHECK RUN
* the trim sources are altered rather than the code parameter, because a reset would read the
* netlist again
let weight = 1
let bit = 0
while bit lt 8
  let level = $supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
  alter vtrim$&bit dc = $&level
  let weight = 2 * weight
  let bit = bit + 1
end
tran 20n 30u
wrdata ramp_check.dat v(ramp0) v(ramp1) v(ramp2) v(ramp3)
meas tran held0 find v(ramp0) at=2.9u
meas tran held1 find v(ramp1) at=2.9u
meas tran held2 find v(ramp2) at=2.9u
meas tran held3 find v(ramp3) at=2.9u
meas tran start0 find v(ramp0) at=3.1u
meas tran end0 find v(ramp0) at=28.7u
let step = (max(max(held1 - held0, held2 - held1), held3 - held2) + min(min(held1 - held0, held2 - held1), held3 - held2)) / 2
let span = end0 - start0
let error = abs(span - step) / (step / 256)
echo "check_code = $code"
echo "check_span_error_lsb = $&error"

* SECOND STEP OF THE LAW
* one code moves the span by 0.3 to 0.6 LSB, so a check within 0.35 LSB needs no second step
let next = floor((base + $code) * step / span - base + 0.5)
let next = next * (next gt 0) * (next lt 256) + 255 * (next gt 255)
if error gt 0.35
  if next ne $code
    set next = "$&next"
    destroy all
    let weight = 1
    let bit = 0
    while bit lt 8
      let level = $supply * (floor($next / weight) - 2 * floor($next / (2 * weight)))
      alter vtrim$&bit dc = $&level
      let weight = 2 * weight
      let bit = bit + 1
    end
    tran 20n 30u
    wrdata ramp_second.dat v(ramp0) v(ramp1) v(ramp2) v(ramp3)
    echo "second_code = $next"
  end
end
.endc
.end
