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

Every figure below comes from one run, the `.ci/run` of commit a5b59bc on a clean clone with
an empty HOME and `../shared` beside it read-only (2026-12-23), unless it names another run. It
runs `signoff run` on `signoff/column.toml`, which ended `SIGNOFF PASS`, and on
`signoff/oloramp.toml` at the four corners of the specification (tt 1.80 V 27 C, ss_cold 1.62 V
-20 C, ss_hot 1.62 V 85 C, ff_hot 1.98 V 85 C) and, for the row codes_low_supply, at ff_hot with
a 1.62 V supply. It ended `SIGNOFF OPEN` with every failure on `signoff/pending`. Every column in
every transistor bench is the extracted column (Magic, wiring capacitance only) and the ramp
generator is its transistor schematic (xschem leaf cells netlisted by the build, with estimated
bus wire loads); signoff's table calls such rows "met on the schematic" because the generator is.
Model rows come from the real-number model with its parameters from block runs of the same
netlists at the same corner and sample.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Met |
|---|---|---|---|---|---|---|
| codes_typical, codes: largest code error after endpoint correction, seven columns (transistors) | 2 LSB | 1.25 | 1.26 | 0.99 | 1.26 | yes |
| codes_low_supply (own row): the same at ff, 85 C, 1.62 V | 2 LSB | | | | 1.75 | yes |
| column_current: largest of seven columns, mean over a line | 3 uA (tt) | 3.58 | (2.93) | (3.09) | (4.52) | no |
| column_current_stretch | 1.5 uA (tt) | 3.58 | | | | stretch, no |
| ramp_current: shared generator, mean over a line | 1000 uA (tt) | 820 | | | | yes |
| offset: residual sigma at the pixel, 30 samples, every sample crossed | 1.0 mV | 0.77 | | | | yes |
| noise, noise_every_decision (own row): input-referred estimate at 85 C, worst of the decisions on each bus with the generator held and running | 450 uV | 380.9 | 356.1 | 356.1 | 419.5 | yes |
| buffer_phase_margin | 55 deg | 76.4 | 78.2 | 81.6 | 65.4 | yes |
| loop_phase_margin | 55 deg | 67.0 | 66.9 | 67.1 | 61.4 | yes |
| startup: settling after the supply ramp | 20 us | 7.38 | 9.18 | 10.76 | 6.18 | yes |
| trim: span error at the chosen code | 0.5 LSB | 0.03 | 0.10 | 0.02 | 0.08 | yes |
| boundary_decisions (own row): wrong coarse decisions, three-sigma preamp offset | 0 | 0 | 0 | 0 | 0 | yes |
| coarse_fine_gap (own row): coarse threshold against the column's own fine threshold, pixel within 1 LSB of each boundary, three-sigma preamp offset | 0.5 LSB | 0.56 | 1.26 | 0.68 | 0.46 | no |
| first_code_error (own row): threshold at the first fine strobe against the fine threshold | 0.5 LSB | 0.56 | 1.46 | 1.65 | 0.34 | no |
| boundary_dnl: largest boundary step after trim, worst of 20 samples (model) | 2.5 LSB | 3.64 | 3.00 | 3.27 | 3.73 | no, 11 of 80 samples over |
| monotonic, 20 samples (model) | 1 | 1 | 1 | 1 | 1 | yes |
| inl_stretch: endpoint INL, steps uncorrected, worst of 20 samples (model) | 1.5 LSB | 3.57 | 3.60 | 2.51 | 3.71 | stretch, no |
| boundary_steps_nominal (own row): nominal devices (model) | 2.5 LSB | 0.52 | | | | yes |
| agreement: model against transistors, seven levels | 1 LSB (tt) | 1 | | | | yes |
| logic_bench: failures of the self-checking bench (Icarus) | 0 | 0 | | | | yes |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | | | | yes |
| setup_slack: slow corner, 5% derate (sky130_fd_sc_hd) | 0 ns | 3.71 | | | | yes |
| hold_slack: fast corner, 5% derate | 0 ns | 0.140 | | | | yes |
| routing: violations after detailed routing | 0 | 0 | | | | yes |

The column current at the slow and fast corners (in brackets) is printed by the channel bench
but judged only at tt, and it is the largest of the seven columns. The offset row of `signoff/column.toml` (the
drawn column alone, 30 samples on the extracted column) gives the same 0.77 mV sigma, and its
DRC, LVS and extraction pass. All four planted faults were caught: the ramp buffer's Miller
capacitor at a quarter of its area by buffer_phase_margin, a string segment drawn too narrow by
boundary_steps_nominal, Gray crossing counts left unconverted by logic_bench, and a via left out
of the column's load bias line by LVS.

Codes of the seven columns on the judged line, which follows the trim line, so it starts from
buses that have just swept. The levels are in LSB of the string's step over 256 (0.977 mV), and
the trim codes were 117, 216, 197, 32 and 47 (ff_hot at 1.62 V).

| Level (LSB) | 4.5 | 511.25 | 512.75 | 513.0 | 513.75 | 514.5 | 1015.5 |
|---|---|---|---|---|---|---|---|
| tt | 4 | 511 | 511 | 512 | 512 | 513 | 1015 |
| ss_cold | 4 | 511 | 512 | 513 | 513 | 514 | 1017 |
| ss_hot | 5 | 511 | 513 | 513 | 514 | 514 | 1016 |
| ff_hot | 3 | 511 | 511 | 511 | 512 | 512 | 1014 |
| ff_hot, 1.62 V | 4 | 511 | 511 | 512 | 512 | 513 | 1016 |

The held buses at count 21 put the steps at 249.3 to 250.3 mV, so the 512 boundary lies 511.4 to
511.8 LSB below reset and the levels at 511.25 and 512.75 sit either side of it at every corner.
The bench's transient runs at a largest step of 2 ns with a relative tolerance of 1e-4. With the
signoff options alone (1e-3) the floating summing node X lost up to 0.5 mV of charge over a
line, about 1.2 LSB at the pixel, which moved late decisions by up to three codes and failed
the row (`doc/design_failures.rst`). `make half-step` runs the deck at 1 ns and 1e-5; run once
on the deck of 794eb43 outside CI (extracted columns), it read 1.50 LSB at ff_hot and 1.24 LSB
at ff_hot with 1.62 V, with the same codes as above but for the top one (1015 at both). In scratch
runs X at the strobe that decides that code stood within 20 uV of the 2 ns runs at 1e-4.

The ramp starts 3 counts before the window. A level that the coarse search sends to the lower
segment, because the column's coarse threshold lies above its fine threshold (row
coarse_fine_gap, pending), reads that segment's end code: 512.75 and 513.0 read 511 at ff_hot.
Against the short lag of fast devices the first code of a segment is then about two LSB wide
there (513.75 and 514.5 both read 512). Each stays within 1 LSB of the endpoint line. The same
bench with its levels 1.5 LSB beside every boundary (4.5, 254.5, 257.5, 513.5, 766.5, 769.5 and
1015.5 LSB), run by `signoff sim` on a scratch copy of the deck outside CI, read 1.00, 1.01, 0.99, 1.01 and 1.50 LSB at tt,
ss_cold, ss_hot, ff_hot and ff_hot with 1.62 V.

The comparator outputs follow their strobe edge by at most 10.0 ns at tt, 38.9 ns at ss_cold,
17.1 ns at ss_hot and 5.8 ns at ff_hot on the judged line (`decision_delay_ns`), and by 43.5 ns
at ss_cold with the levels beside every boundary. The control block samples them half a count
(50 ns) after the strobe, and its constraints take 44 ns, which leaves the setup slack above.

The agreement bench converts the same seven levels on one line from reset at the model's own
trim code (116 at tt), at the channel bench's step and tolerance: 4, 511, 512, 512, 512, 513 and
1016 on the transistors against 4, 511, 512, 512, 513, 514 and 1015 on the model, in the table's
order.

The logic's power, from OpenROAD's power report on the routed bank of 32 columns with one line
of the logic bench's switching activity, is 2.86 uW a column at 10 MHz (91 uW for the bank),
beside 3.58 uA (6.5 uW) of analog current in the column. The aim was under 1 uW; the clock tree
takes about a third of it (`doc/design_failures.rst`).

The largest boundary step stays over its row on 11 samples of 80. The ramp buffers have 0.47 to
0.86 mV of offset sigma against the plan's 0.35 mV, resizing them for it cost the held
integrator loop its phase margin, and the slope spreads over the samples with the corners near
the ends of the trim range. On nominal devices at tt the model's codes at the boundaries are
within 0.5 LSB of their mean width (datasheet). The boundary bench puts a column's coarse
threshold up to 1.26 LSB from its own fine threshold (ss_cold) and the first fine strobe up to
1.65 LSB (ss_hot), against 0.5 LSB. On
nominal devices the gap is the latch's kickback over a run of strobes; with mismatch it is the
first stage's stored offset regained after EQ. The auto-zero leaves about 7% of the first
stage's offset unstored at ss_hot, and the offset at ss_hot and ss_cold (30 samples, `make
offset-corners`) is 1.000 mV and at least 1.142 mV against 1.0 mV, with one ss_cold sample
beyond the -5.0 mV start of the sweep. The column current of 3.58 uA at tt is over the 3 uA row.
Each of these is on `signoff/pending` or in `doc/design_failures.rst`.

The plot below is from the channel bench's table at tt in the CI run of a5b59bc (extracted
columns, schematic ramp generator), drawn by `python3 doc/plot_channel.py CHANNEL_DAT doc/channel_tt.png
TITLE`; the model's transfer and DNL are in the datasheet. Both scripts need matplotlib.

![Buses, pixels and X of every column over the trim line and the judged line at tt](doc/channel_tt.png)

The line timing is in `doc/line_timing.rst`, the plan's review and the findings since in
`doc/design_review.rst`, and the block benches at the crossings of the operating ranges in
`doc/crossings.rst`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| channel | generator, seven columns on 20 pF buses, pixel models (5 kOhm, 1 pF), control block in d_cosim behind transistor drivers, 10 MHz clock; largest time step 2 ns, relative tolerance 1e-4; one trim line at code 128, whose span against the middle of the largest and smallest held step sets the code by the DAC's law (base of 512 plus the code), then one judged line; the fine strobes of the trim line, which no figure reads, are gated off | max_error_lsb, column_current_ua (the largest of the seven columns' means over the judged line, each also printed), ramp_current_ua, each code, each bus at counts 21, 27 and 32, each column's lag from bus crossing to decision, decision_delay_ns (the latest comparator output after its strobe edge on the judged line, from the simulator's own time points, and each column's), trim_code, trimmed_span_error_lsb |
| offset | one column through the line timing, buses held, pixel rising 10 mV over 160 strobes; each strobe read 45 ns after it rises, where the control block samples it; the transient ends at the first strobe read crossed | residual_offset_mv, one mismatch sample a run |
| noise | .noise of the generator and one column, referred to the pixel: the decision with each of the four buses selected, once with the generator held and once running (RUN high, the hold switch open, a bench inductor from the summing node to TAP0 keeping the held operating point), and the auto-zero state on RAMP0 with the generator held; each part also device by device; three more columns measure by transient the share of the sample on X that survives the output storage; an estimate, since ngspice has no periodic noise analysis | input_noise_uv (the worst of the eight decision states, each with the auto-zero samples), each state's figure, the worst state's parts |
| comparator | one column after a line that left X 0.1 V past VREF, then a line whose bus crosses the pixel level at a known count (0.25 ns step) | recovery_residue_mv, lag_counts, preamp_gain and the lags of each stage; no row uses it, so CI does not run it, and `signoff sim` and `make crossings` do |
| boundary | a command (`benches/boundary.py`) that finds the first stage's X-side input devices in the column's netlist, schematic or extracted, and runs `benches/boundary.sp` with them: twelve columns on held buses, the pixel 3 LSB either side of each boundary, those devices moved by plus and minus three sigma of the pair's offset, coarse steps of the line timing (0.5 ns step); twelve more columns in pairs, the pixel 0.75 LSB below and above each boundary with the same offsets, which stay on the bus that starts at the boundary into the fine phase, their latch input differences read 2 ns before each strobe and interpolated to zero between the pair's two levels | wrong_decisions, coarse_fine_gap_lsb (threshold at the deciding coarse strobe against the fine threshold, the mean of strobes 40 to 42), first_code_error_lsb (threshold at the first fine strobe against the same), each column's thresholds |
| buffer_offset | the four ramp buffers with their tap and bus wiring, 20 pF buses and the columns' load, inputs at the held starts and at the top of the sweep (operating points) | each buffer's offset, boundary_extra_step_mv (the held step across the PMOS-to-NMOS boundary less the step below it); no row judges them, so CI does not run it, and `signoff sim` does |
| stability | every loop opened at an amplifier gate with 1 GH and 1 F, one at a time, each bus on its 20 pF | buffer_pm_deg, loop_pm_deg, each loop's margin |
| startup | supply ramp of 10 us with the pins in their idle state | settle_us, each node's settling |
| trim | generator alone, binary search on the span over exactly 256 counts against the middle of the largest and smallest held step | code, span_error_lsb |
| model | a command (`benches/model.py`) at each corner and mismatch sample: the generator (`benches/model_ramp.sp`) trimmed from the sample's own held starts and span, each bus's start, slope and lag; the extracted column (`benches/model_column.sp`) on held buses through the line timing, its thresholds at both coarse strobes, the first eight fine strobes and settled, its delay on an approach at the bus's slope, C_P and C_R, and X's droop; then the real-number model (`model/`) with the same `mrss_control` over a full sweep, every code transition placed to 1/8 LSB, comparator noise left out of the sweep (the noise bench gives it) | boundary_dnl_lsb, each boundary's step, monotonic, inl_uncorrected_lsb, each boundary's coarse-to-fine threshold gap, trim_code and the parameters |
| agreement | a command (`benches/agreement.py`) at tt: the model's block runs and trim code, the channel deck's circuit converting one line from reset at that code on transistors (its step and tolerance too), and the model on the same seven levels | each code of both, max_difference_lsb |
| logic | a command (`benches/logic.py`): the self-checking bench `tb/mrss_bench.sv` around the model and `mrss_control` in Icarus (ideal-comparator levels at 0.3, 254.5, 255.5, 512.3 and 767.7 LSB, levels 0.3 to 1.4 LSB above the end of each segment with both coarse decisions forced to that segment, so that its sweep never crosses, back-to-back random lines, a reset in mid-line, the comparator output forced within 1 ps either side of the first coarse sampling edge), and the reset test `tb/mrss_reset.sv` | failures, unknown_outputs |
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
records them. `make offset-corners` runs the offset bench with 30 samples at ss_hot and ss_cold,
outside CI; its results are in `doc/crossings.rst` too. `make half-step` runs the channel bench at half
its largest step and a tenth of its Newton tolerance at ff_hot and at ff_hot with 1.62 V,
outside CI; its results are above and in `doc/design_failures.rst`.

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

Convert one line at typical on the transistors and print the seven codes (about 25 minutes on
one core):

    make line

Convert any levels (in LSB below the pixel's reset level) on the real-number model instead, with
its parameters from one model bench run at tt (about 40 seconds, most of it the block runs);
each line it prints is the model's code, not a transistor figure:

    make line-model LEVELS="4.5 511.25 512.75 513.75 1015.5 513.0 514.5"

Run the channel bench at half its largest step (1 ns) and a tenth of its Newton tolerance
(1e-5), at ff_hot and at ff_hot with 1.62 V, outside CI (about 50 minutes a corner on one core,
both corners at once):

    make half-step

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

The `.ci/run` above took 1887 s of wall time on an 8-core machine and 190 core-minutes of CPU
(11319 s user, 109 s system), over the 30 minutes and 180 core-minutes that the project holds
CI to, so the item stands on `signoff/pending` (ci_time). The `.ci/run` of a7b7d46, which changes
only documents, pending rows and one comment, gave the same verdicts and figures in 2032 s and
220 core-minutes (13042 s user, 133 s system) with the machine to itself, and its channel runs
took 1376 to 1530 s of analysis. On two cores that work would take at least 110 minutes, under
the 120 minutes after which a CI run does not land. A channel bench run
and a flow run outside CI shared the machine for its first 20 and 5 minutes. The channel bench at its 2 ns
step and 1e-4 tolerance took 1369 to 1469 s of analysis at the four corners and 1215 s at ff_hot
with 1.62 V, against 317 to 344 s a corner in the run of 457d451 at 50 ns and 1e-3 with five
columns. signoff starts the run at 1.62 V after the model's 80 samples, about 11 minutes in, and
it ends the CI run. The boundary bench's threshold columns, the model bench's 81 runs, the
agreement bench (its block runs and a transistor line), the flow of a 32-column bank and the
noise bench's eight decision states a corner come on top of the channel bench.
A looser charge tolerance in the channel bench took a third off its time but moved its codes by
up to 2 LSB, so it was not taken; the attempts are in `doc/design_failures.rst`.
