# Oloramp

Oloramp is a 10-bit column-parallel multiple-ramp single-slope (MRSS) ADC channel for a 1.8 V
SKY130 CMOS image sensor. One shared generator drives four ramp buses that each cover a quarter of
the 1.0 V pixel swing. Every column couples its pixel and a selected bus onto one summing node,
picks its segment with two coarse comparisons against the held bus starts, and resolves it in a
256-count fine sweep. A line takes 288 counts of a 10 MHz clock (28.8 us). Conversion, from the
first coarse decision to the last fine strobe, takes 267 counts, three more than the
specification's 264 (see `doc/line_timing.rst`).

```
 IBIAS  VREF  TRIM[7:0]                          CLK  RST_N
   |     |       |                                 |    |
 +-v-----v-------v---------+  RUN          +-------v----v--------+
 | ramp_source             |<--------------| mrss_control (SV)   |
 | PMOS trim DAC, Miller   |               | counter, coarse     |
 | integrator on MIM       |               | search, out latch   |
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

Every figure below comes from one run, the `.ci/run` of commit 3fc66d8 on a clean clone with an
empty HOME (2026-12-21); the earlier runs of 2065801 and 3124465, with the same circuits, gave
the same figures. It runs `signoff run` on `signoff/column.toml` and on
`signoff/oloramp.toml`, the latter at the four corners of the specification (tt 1.80 V 27 C,
ss_cold 1.62 V -20 C, ss_hot 1.62 V 85 C, ff_hot 1.98 V 85 C). `signoff/column.toml` ended
`SIGNOFF PASS` and `signoff/oloramp.toml` ended `SIGNOFF OPEN`, with every failure on
`signoff/pending`. Every column in every bench is the extracted column (Magic, wiring
capacitance only), and the ramp generator is its transistor schematic (xschem leaf cells
netlisted by the build, with estimated bus wire loads); signoff's table calls such rows "met on
the schematic" because the generator is. The real-number model does not exist yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Met |
|---|---|---|---|---|---|---|
| codes_typical, codes: largest code error after endpoint correction | 2 LSB | 1.73 | 1.32 | 1.74 | 1.86 | yes |
| column_current: one column, mean over a line | 3 uA (tt) | 3.57 | (2.91) | (3.08) | (4.48) | no |
| column_current_stretch | 1.5 uA (tt) | 3.57 | | | | stretch, no |
| ramp_current: shared generator, mean over a line | 1000 uA (tt) | 786 | | | | yes |
| offset: residual sigma at the pixel, 30 samples, every sample crossed (-1.76 to +1.56 mV, mean -0.15) | 1.0 mV | 0.77 | | | | yes |
| noise: input-referred estimate at 85 C | 450 uV | 388.3 | 366.0 | 366.0 | 426.2 | yes |
| buffer_phase_margin | 55 deg | 75.9 | 78.1 | 81.2 | 64.8 | yes |
| loop_phase_margin | 55 deg | 71.1 | 75.7 | 76.8 | 60.7 | yes |
| startup: settling after the supply ramp | 20 us | 7.38 | 9.16 | 10.74 | 6.16 | yes |
| trim: span error at the chosen code | 0.5 LSB | 0.18 | 0.06 | 0.03 | 0.01 | yes |
| boundary_decisions (own row): wrong coarse decisions, three-sigma preamp offset | 0 | 0 | 0 | 0 | 0 | yes |
| boundary_dnl, monotonic, inl_stretch, agreement | | model not built | | | | no |
| logic_bench, logic_reset, setup_slack, hold_slack, routing | | logic bench and flow not built | | | | no |

The column current at the slow and fast corners (in brackets) is printed by the channel bench
but judged only at tt. The offset row of `signoff/column.toml` (the drawn column alone, 30
samples on the extracted column) gives the same 0.77 mV sigma, every sample crossing (-1.76 to
+1.56 mV), and its DRC, LVS and extraction pass (wiring capacitance 798 fF). Both planted faults
were caught: the ramp buffer's Miller capacitor at a quarter of its area by buffer_phase_margin,
and a via left out of the column's load bias line by LVS.

Codes of the five columns on the judged line, which follows the trim line, so it starts from
buses that have just swept. The trim codes were 120, 219, 200 and 36.

| Level (LSB) | 3.5 | 259.5 | 511.25 | 512.75 | 991.5 |
|---|---|---|---|---|---|
| tt | 4 | 260 | 511 | 511 | 991 |
| ss_cold | 4 | 261 | 513 | 514 | 996 |
| ss_hot | 5 | 261 | 511 | 513 | 993 |
| ff_hot | 3 | 258 | 509 | 510 | 984 |

A level just beside a boundary that takes the lower segment reads that segment's end code when
the comparator's lag passes the head start of 2 counts, because the sweep ends before it is
seen: at tt the level at 512.75 reads 511, segment 1's end code, 1.73 LSB from the endpoint
line. The drawn column's first stage carries its wiring in place of most of its MOS capacitors
(W=0.8 L=1), and its latch input pair is half the area it had (W=4 L=1), so the comparator bench
at ss_hot reads a first-stage lag of 1.38 counts and a lag to the latch of 2.34 counts, against
1.69 and 2.87 on the first drawing, which missed the codes row there (`doc/design_failures.rst`).
The column current of 3.57 uA at tt is over the 3 uA row: 1.89 uA of bias and the rest drawn by
the latch, its clock and its output buffers at each strobe, about half of it in their drawn
wiring. It stays on `signoff/pending`; a change that shares the bias across a bank and narrows
the latch is written up in `doc/column_current.rst`, and its review found that the shared lines
would cost their saving back.

The plot below is from the channel bench's table at tt in the CI run of 2065801, whose figures
are those above (extracted columns,
schematic ramp generator), drawn by `python3 doc/plot_channel.py CHANNEL_DAT doc/channel_tt.png
TITLE`, which needs matplotlib.

![Buses, pixels and X of every column over the trim line and the judged line at tt](doc/channel_tt.png)

The line timing is in `doc/line_timing.rst`, the plan's review and the findings since in
`doc/design_review.rst`, and the block benches at the crossings of the operating ranges in
`doc/crossings.rst`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| channel | generator, five columns on 20 pF buses, pixel models (5 kOhm, 1 pF), control block in d_cosim behind transistor drivers, 10 MHz clock; one trim line at code 128, whose span sets the code from the DAC's law (base of 512 plus the code), then one judged line | max_error_lsb, column_current_ua, ramp_current_ua, each code, each bus at counts 21, 27 and 32, each column's lag from bus crossing to decision, trim_code, trimmed_span_error_lsb |
| offset | one column through the line timing, buses held, pixel rising 10 mV over 160 strobes; each strobe read 45 ns after it rises, where the control block samples it; the transient ends at the first strobe read crossed | residual_offset_mv, one mismatch sample a run |
| noise | .noise of the generator and one column in the conversion and auto-zero states, referred to the pixel, each part also device by device; three more columns measure by transient the share of the sample on X that survives the output storage; an estimate, since ngspice has no periodic noise analysis | input_noise_uv and its parts |
| comparator | one column after a line that left X 0.1 V past VREF, then a line whose bus crosses the pixel level at a known count (0.25 ns step) | recovery_residue_mv, lag_counts, preamp_gain and the lags of each stage; no row uses it, so CI does not run it, and `signoff sim` and `make crossings` do |
| boundary | a command (`benches/boundary.py`) that finds the first stage's X-side input devices in the column's netlist, schematic or extracted, and runs `benches/boundary.sp` with them: twelve columns on held buses, the pixel 3 LSB either side of each boundary, those devices moved by plus and minus three sigma of the pair's offset, coarse steps of the line timing (0.5 ns step) | wrong_decisions |
| stability | every loop opened at an amplifier gate with 1 GH and 1 F, one at a time, each bus on its 20 pF | buffer_pm_deg, loop_pm_deg, each loop's margin |
| startup | supply ramp of 10 us with the pins in their idle state | settle_us, each node's settling |
| trim | generator alone, binary search on the span over exactly 256 counts | code, span_error_lsb |

The post scripts in `benches/` (channel, noise, stability and start-up figures) and the boundary
bench's device search have unit tests in `tests/`. The searches and measures written inside the decks' control blocks have no unit tests of
their own; they are exercised only by running the benches.

`signoff/oloramp.toml` also holds one planted fault, a patch in `tests/faults/` that draws the
Miller capacitor of the NMOS-input ramp buffer at a quarter of its area; the buffer_phase_margin
row must catch it. `signoff/column.toml` holds the layout fault named above. `make crossings` runs the block benches at the crossings of the operating
ranges, outside CI, and `doc/crossings.rst` records them.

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

Convert one line at typical and print the five codes:

    make line

Run the tests (the measurement code's unit tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`make test` is what CI runs (`.ci/run`, which also installs what it needs).

The sign-off is `signoff`, a tool this project needs and does not contain. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`: every failure
left is on `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ramp_source, ramp_string, ramp_buffer_p, ramp_buffer_n, column with column_input and comparator) |
| spice/ | levels above the leaves: ramp_generator, bus wire loads, control drivers |
| rtl/ | mrss_control.sv |
| tb/ | mrss_cosim.sv, the co-simulation top that ngspice runs through d_cosim |
| benches/ | ngspice decks and their measurement scripts |
| layout/ | Magic scripts that draw the column (column_input and comparator) and the script of its PNG |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | configurations (oloramp.toml, column.toml), the locked limits copies, pending rows |
| doc/ | line timing, design review, design failures, crossings, plots of the channel at tt and of the drawn column |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic and KLayout, the sky130A kit under
`PDK_ROOT`, Python 3 with pytest, and `signoff`. The channel plot script also needs matplotlib,
which CI does not install.

The `.ci/run` above took 1843 s of wall time on an 8-core machine and 168 core-minutes of CPU
(9975 s user, 77 s system). That is inside the 180 core-minutes that the project holds CI to,
but 43 s over its 30 minutes of wall time, so the CI limit is not met. The channel bench takes
28 to 30 minutes a corner on one core (1670 to 1803 s of analysis) with the KLU solver; its four
corners start first and run side by side, and `make signoff` runs the column's configuration
beside them. The slowest corner, ss_cold, sets the wall time. On two cores the same work would
take about 84 minutes. The runs of 2065801 (1863 s, 165 core-minutes) and of 3124465, with the
column's configuration at a lower priority (1850 s, 172 core-minutes), came out the same within
a minute. The attempts to cut it are in `doc/design_failures.rst`.
