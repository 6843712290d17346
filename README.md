# Oloramp

Oloramp is a 10-bit column-parallel multiple-ramp single-slope (MRSS) ADC channel for a 1.8 V
SKY130 CMOS image sensor. One shared generator drives four ramp buses that each cover a quarter of
the 1.0 V pixel swing. Every column couples its pixel and a selected bus onto one summing node,
picks its segment with two coarse comparisons against the held bus starts, and resolves it in a
256-count fine sweep. A line takes 288 counts of a 10 MHz clock (28.8 us). Conversion, from the
first coarse decision to the last fine strobe, takes 267 counts, three more than the
specification's 264 (see `doc/line_timing.rst`). The datasheet is `doc/datasheet.md`.

```
 IBIAS  VREF  TRIM[7:0]                          CLK  RST_N
   |     |       |                                 |    |
 +-v-----v-------v---------+  RUN          +-------v----v--------+
 | ramp_source             |<--------------| mrss_control (SV)   |
 | PMOS trim DAC, Miller   |               | shared Gray count,  |
 | integrator on MIM       |               | coarse search, code |
 +-----------+-------------+               +--+------+------+----+
             | TOP (TAP3)                     |AZ    |SEL   |CODE[9:0]
 +-----------v-------------+                  |EQ    |
 | ramp_string res_high_po |  TAP0..TAP3      |      |
 +--+------+------+------+-+                  |      |
  buf_p  buf_p  buf_n  buf_n   (two-stage Miller, 20 pF each)
    |RAMP0 |RAMP1 |RAMP2 |RAMP3
 ===+======+======+======+=====  column buses
    |   per column: column_input + comparator
    +--> TG 4:1 mux --> C_R 200 fF --+
  PIX -------------> C_P 200 fF -----+-- X --> PMOS stage 1 --> OOS --> stage 2 --> OOS --> latch --> CMP
                                          auto-zero to VREF
```

## Results

RESULTS_SECTION

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| channel | generator, five columns on 20 pF buses, pixel models (5 kOhm, 1 pF), control block in d_cosim behind transistor drivers, 10 MHz clock; one trim line at code 128, whose span against the middle of the largest and smallest held step sets the code by the DAC's law (base of 512 plus the code), then one judged line | max_error_lsb, column_current_ua, ramp_current_ua, each code, each bus at counts 21, 27 and 32, each column's lag from bus crossing to decision, trim_code, trimmed_span_error_lsb |
| offset | one column through the line timing, buses held, pixel rising 10 mV over 160 strobes; each strobe read 45 ns after it rises, where the control block samples it; the transient ends at the first strobe read crossed | residual_offset_mv, one mismatch sample a run |
| noise | .noise of the generator and one column in the conversion and auto-zero states, referred to the pixel, each part also device by device; three more columns measure by transient the share of the sample on X that survives the output storage; an estimate, since ngspice has no periodic noise analysis | input_noise_uv and its parts |
| comparator | one column after a line that left X 0.1 V past VREF, then a line whose bus crosses the pixel level at a known count (0.25 ns step) | recovery_residue_mv, lag_counts, preamp_gain and the lags of each stage; no row uses it, so CI does not run it, and `signoff sim` and `make crossings` do |
| boundary | a command (`benches/boundary.py`) that finds the first stage's X-side input devices in the column's netlist, schematic or extracted, and runs `benches/boundary.sp` with them: twelve columns on held buses, the pixel 3 LSB either side of each boundary, those devices moved by plus and minus three sigma of the pair's offset, coarse steps of the line timing (0.5 ns step) | wrong_decisions |
| stability | every loop opened at an amplifier gate with 1 GH and 1 F, one at a time, each bus on its 20 pF | buffer_pm_deg, loop_pm_deg, each loop's margin |
| startup | supply ramp of 10 us with the pins in their idle state | settle_us, each node's settling |
| trim | generator alone, binary search on the span over exactly 256 counts against the middle of the largest and smallest held step | code, span_error_lsb |
| model | a command (`benches/model.py`) at each corner and mismatch sample: the generator (`benches/model_ramp.sp`) trimmed from the sample's own held starts and span, each bus's start, slope and lag; the extracted column (`benches/model_column.sp`) on held buses through the line timing, its thresholds at both coarse strobes, the first eight fine strobes and settled, its delay on an approach at the bus's slope, C_P and C_R, and X's droop; then the real-number model (`model/`) with the same `mrss_control` over a full sweep, every code transition placed to 1/8 LSB, comparator noise left out of the sweep (the noise bench gives it) | boundary_dnl_lsb, each boundary's step, monotonic, inl_uncorrected_lsb, each boundary's coarse-to-fine threshold gap, trim_code and the parameters |
| agreement | a command (`benches/agreement.py`) at tt: the model's block runs and trim code, the channel deck's circuit converting one line from reset at that code on transistors, and the model on the same five levels | each code of both, max_difference_lsb |
| logic | a command (`benches/logic.py`): the self-checking bench `tb/mrss_bench.sv` around the model and `mrss_control` in Icarus (ideal-comparator levels at 0.3, 254.5, 255.5, 512.3 and 767.7 LSB, a line that never crosses in each segment, back-to-back random lines, a reset in mid-line, the comparator output forced within 1 ps either side of the first coarse sampling edge), and the reset test `tb/mrss_reset.sv` | failures, unknown_outputs |
| flow | a command (`benches/flow.py`) that runs `flow/run.sh`: `mrss_control` for a bank of 32 columns through the kit's stock OpenROAD flow on sky130_fd_sc_hd (slow and fast Liberty, 5% derate), then OpenSTA on the routed design with one line of the logic bench's switching activity, traced onto the netlist's pins | setup_slack_ns, hold_slack_ns, route_violations, logic_power_uw_per_column |

The post scripts and command benches in `benches/` have unit tests in `tests/`, and so do the
datasheet's table script and the model plot's arithmetic in `doc/`. The searches and measures
written inside the decks' control blocks have no unit tests of their own; they are exercised
only by running the benches.

`signoff/oloramp.toml` holds three planted faults, each a patch in `tests/faults/`: the Miller
capacitor of the NMOS-input ramp buffer at a quarter of its area (row buffer_phase_margin must
catch it), a string segment drawn 5.37 um wide in place of 5.73 um (row boundary_steps_nominal,
one model run at tt), and Gray crossing counts passed to the code without conversion (row
logic_bench). `signoff/column.toml` holds the layout fault below. `make crossings` runs the
block benches at the crossings of the operating ranges, outside CI, and `doc/crossings.rst`
records them.

`make layout` draws the whole column in Magic (`layout/column.tcl`, with `layout/column_input.tcl`
and the drawing helpers in `layout/draw.tcl`) and writes its GDS and PNG into build/layout/. The
comparator sits below column_input, mirror-symmetric about the column's centre line: each input
pair as an ABBA row of four halves, the four output offset storage capacitors matched inside a
ring of dummies, the auto-zero switch on X with its dummy beside it, and the latch, drawn as a
mirror image between grounded shields, at the far end from X. C_P and C_R are four interleaved
units each inside a ring of dummies, with the mux slices at the top edge. The cell is 51.8 x
184.8 um (9571 um2). `signoff/column.toml` checks it (DRC in the kit's KLayout deck and Magic's
full rules, LVS against the schematic, extraction) and runs the offset row on the extracted
column, and `signoff/oloramp.toml` simulates every column of every bench as extracted (wiring
capacitance only). A planted layout fault, a via left out of the load bias line, must be caught
by LVS. The picture is the build's PNG, copied to `doc/column_layout.png`.

![The column drawn in Magic: mux and coupling capacitors at the top, comparator below](doc/column_layout.png)

## Use

Convert one line at typical on the transistors and print the five codes (about 30 minutes on
one core):

    make line

Convert any levels (in LSB below the pixel's reset level) on the real-number model instead, with
its parameters from one model bench run at tt (about 40 seconds, most of it the block runs);
each line it prints is the model's code, not a transistor figure:

    make line-model LEVELS="3.5 259.5 511.25 512.75 991.5"

Run the tests (the measurement code's unit tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`make test` is what CI runs (`.ci/run`, which also installs what it needs).

The sign-off is `signoff`, a tool this project needs and does not contain. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. Today the run of `signoff/oloramp.toml` ends
`SIGNOFF OPEN`: every failure left is on `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ramp_source, ramp_string, ramp_buffer_p, ramp_buffer_n, column with column_input and comparator) |
| spice/ | levels above the leaves: ramp_generator, bus wire loads, control drivers |
| rtl/ | mrss_control.sv |
| model/ | the real-number channel model (channel_model.sv) and its sweep top |
| tb/ | the co-simulation top that ngspice runs through d_cosim, the logic bench and the reset test |
| flow/ | the OpenROAD flow's configuration, constraints and its one script |
| benches/ | ngspice decks, command benches and their measurement scripts |
| layout/ | Magic scripts that draw the column (column_input and comparator) and the script of its PNG |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | configurations (oloramp.toml, column.toml), the locked limits copies, pending rows |
| doc/ | datasheet, line timing, design review, design failures, crossings, column current, plots and their scripts |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic and KLayout, Yosys and OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, Python 3 with pytest,
and `signoff`. The plot scripts in `doc/` also need matplotlib, which CI does not install.

CI_TIME_SECTION
