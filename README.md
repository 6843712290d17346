# Oloramp

Oloramp is a 10-bit column-parallel multiple-ramp single-slope (MRSS) ADC channel for a 1.8 V
SKY130 CMOS image sensor. One shared generator drives four ramp buses that each cover a quarter of
the 1.0 V pixel swing. Every column couples its pixel and a selected bus onto one summing node,
picks its segment with two coarse comparisons against the held bus starts, and resolves it in a
256-count fine sweep. A line converts in 264 counts of a 10 MHz clock.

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
  PIX -------------> C_P 200 fF -----+-- X --> PMOS preamp --> OOS caps --> latch --> CMP
                                          auto-zero to VREF
```

## Results

Every figure below comes from one run, the `.ci/run` of commit 5b9591b on a clean clone
(2026-12-20), which runs `signoff run signoff/oloramp.toml` at the four corners of the specification
(tt 1.80 V 27 C, ss_cold 1.62 V -20 C, ss_hot 1.62 V 85 C, ff_hot 1.98 V 85 C). It ended
`SIGNOFF OPEN` with every failure on `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Met |
|---|---|---|---|---|---|---|
| codes_typical, codes: largest code error after endpoint correction, both lines | 2 LSB | 1.76 | 7.40 | 5.29 | 0.90 | tt and ff_hot only |
| column_current: one column, mean over a line | 3 uA (tt) | 1.80 | | | | yes |
| column_current_stretch | 1.5 uA (tt) | 1.80 | | | | stretch, no |
| ramp_current: shared generator, mean over a line | 1000 uA (tt) | 786 | | | | yes |
| offset: residual sigma at the pixel, 30 samples | 1.0 mV | 1.66 mV over 28 samples (-4.9 to +1.7 mV), 2 samples beyond 8 mV | | | | no |
| noise: input-referred estimate at 85 C | 450 uV | 497.9 | 460.3 | 460.3 | 575.8 | no |
| buffer_phase_margin | 55 deg | 75.9 | 77.9 | 81.2 | 66.3 | yes |
| loop_phase_margin | 55 deg | 72.1 | 75.7 | 77.6 | 62.0 | yes |
| startup: settling after the supply ramp | 20 us | 1.92 | 2.72 | 2.98 | 1.72 | yes |
| trim: span error at the chosen code (code) | 0.5 LSB | 0.14 (122) | 0.09 (221) | 0.03 (201) | 0.09 (37) | yes |
| boundary_dnl, monotonic, inl_stretch, agreement | | model not built | | | | no |
| logic_bench, logic_reset, setup_slack, hold_slack, routing | | logic bench and flow not built | | | | no |

Codes of the five columns at tt on both judged lines. They follow the trim line, so every line
starts from buses that have just swept. The trim line chose code 121.

| Level (LSB) | 3.52 | 259.52 | 511.26 | 512.77 | 991.54 |
|---|---|---|---|---|---|
| line 1 | 3 | 259 | 510 | 512 | 993 |
| line 2 | 2 | 259 | 510 | 512 | 992 |

At counts 26 and 29 the buses read 0.40015, 0.65011, 0.90029 and 1.15026 V on both lines, the
same to within 0.02 mV, so the recovery after each sweep leaves the same starts on every line. The plot below is from a `signoff sim` of the same cells at tt
(schematic), drawn by `doc/plot_channel.py` from the bench's table.

![Buses and pixels over the trim line and the two judged lines at tt](doc/channel_tt.png)


Every figure is from the transistor schematic (xschem leaf cells netlisted by the build, with
estimated wire loads). Nothing here is extracted from a layout yet, and the real-number model does
not exist yet. The rows that are not met, and the parts not built, are listed in
`signoff/pending` with their reasons.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| channel | generator, five columns on 20 pF buses, pixel models (5 kOhm, 1 pF), control block in d_cosim behind transistor drivers, 10 MHz clock; one trim line at code 128, whose span sets the code from the DAC's law (base of 512 plus the code), then two judged lines | max_error_lsb, column_current_ua, ramp_current_ua, each code, each bus at counts 26 and 29, trim_code, trimmed_span_error_lsb |
| offset | one column through the line timing, buses held, pixel rising 16 mV over 256 strobes; each strobe read 45 ns after it rises, where the control block samples it | residual_offset_mv, one mismatch sample a run |
| noise | .noise of the generator and one column in the conversion and auto-zero states, referred to the pixel; an estimate, since ngspice has no periodic noise analysis | input_noise_uv and its three parts |
| stability | every loop opened at an amplifier gate with 1 GH and 1 F, one at a time, each bus on its 20 pF | buffer_pm_deg, loop_pm_deg, each loop's margin |
| startup | supply ramp of 10 us with the pins in their idle state | settle_us, each node's settling |
| trim | generator alone, binary search on the span over exactly 256 counts | code, span_error_lsb |

The post scripts in `benches/` (channel, noise, stability and start-up figures) have unit tests in
`tests/`. The searches and measures written inside the decks' control blocks have no unit tests of
their own; they are exercised only by running the benches.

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
| spice/ | levels above the leaves: ramp_generator, column and bus wire loads, control drivers |
| rtl/ | mrss_control.sv |
| tb/ | mrss_cosim.sv, the co-simulation top that ngspice runs through d_cosim |
| benches/ | ngspice decks and their measurement scripts |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ |
| signoff/ | configuration, the locked limits copy, pending rows |
| doc/ | design review, design failures, plot of the channel at tt and its script |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, the sky130A kit under `PDK_ROOT`, Python 3
with pytest, and `signoff`. The plot script also needs matplotlib, which CI does not install.

The `.ci/run` above took 2800 s of wall time on an 8-core machine and 197 core-minutes of CPU
(11742 s user, 59 s system). The channel bench alone takes about 45 minutes a corner, and its
four corners run side by side.
