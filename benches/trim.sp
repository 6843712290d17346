Oloramp ramp slope trim search

* Each run holds the generator for 3 us, then runs it for 258 counts as a line does. The
* span of RAMP0 over exactly 256 counts, from one count after RUN rises, is held against
* the held steps between the four buses just before RUN rises. The target step is the middle of
* the largest and smallest held step, which leaves the three boundaries equal and opposite
* errors at most. A binary search finds the largest code whose span is at most the target,
* and the nearer of that code and the next is kept.

.include ../spice/ramp_generator.sp
.include ../spice/bus_wires.sp

.param period=100n edge=2n start=3u code=0

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 4u
vreference vref_source 0 0.4
rreference vref_source vref 100

* PINS
vrun run_source 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+258*period} {vdd} {start+258*period+edge} 0)
rrun run_source run 1k
vtrim0 trim0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim5 trim5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
vtrim6 trim6_source 0 {vdd*(floor(code/64)-2*floor(code/128))}
vtrim7 trim7_source 0 {vdd*(floor(code/128)-2*floor(code/256))}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rtrim5 trim5_source trim5 1k
rtrim6 trim6_source trim6 1k
rtrim7 trim7_source trim7 1k

* GENERATOR AND BUSES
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
save v(ramp0) v(ramp1) v(ramp2) v(ramp3)

* BINARY SEARCH
* state that must outlive each run's plot is kept in shell variables
set code = 0
set trial = 128
set best_error = 1000
set best_code = 0
while $trial ge 1
  let try = $code + $trial
  set try = "$&try"
  alterparam code = $try
  reset
  tran 20n 30u
  meas tran bus0_held find v(ramp0) at=2.9u
  meas tran bus1_held find v(ramp1) at=2.9u
  meas tran bus2_held find v(ramp2) at=2.9u
  meas tran bus3_held find v(ramp3) at=2.9u
  meas tran bus0_start find v(ramp0) at=3.1u
  meas tran bus0_end find v(ramp0) at=28.7u
  let step = (max(max(bus1_held - bus0_held, bus2_held - bus1_held), bus3_held - bus2_held) + min(min(bus1_held - bus0_held, bus2_held - bus1_held), bus3_held - bus2_held)) / 2
  let span = bus0_end - bus0_start
  let error = abs(span - step) / (step / 256)
  if error lt $best_error
    set best_error = "$&error"
    set best_code = $try
  end
  if span le step
    set code = $try
  end
  let trial = floor($trial / 2)
  set trial = "$&trial"
end

* NEXT CODE
* the search never ran code + 1 when its last trial gave a span below the step
let try = $code + 1
set try = "$&try"
if $try lt 256
  if $try ne $best_code
    alterparam code = $try
    reset
    tran 20n 30u
    meas tran bus0_held find v(ramp0) at=2.9u
    meas tran bus1_held find v(ramp1) at=2.9u
    meas tran bus2_held find v(ramp2) at=2.9u
    meas tran bus3_held find v(ramp3) at=2.9u
    meas tran bus0_start find v(ramp0) at=3.1u
    meas tran bus0_end find v(ramp0) at=28.7u
    let step = (max(max(bus1_held - bus0_held, bus2_held - bus1_held), bus3_held - bus2_held) + min(min(bus1_held - bus0_held, bus2_held - bus1_held), bus3_held - bus2_held)) / 2
    let span = bus0_end - bus0_start
    let error = abs(span - step) / (step / 256)
    if error lt $best_error
      set best_error = "$&error"
      set best_code = $try
    end
  end
end
echo "code = $best_code"
echo "span_error_lsb = $best_error"
.endc
.end
