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

Figures from the transistor schematic at the four corners of the specification (tt 1.80 V 27 C,
ss_cold 1.62 V -20 C, ss_hot 1.62 V 85 C, ff_hot 1.98 V 85 C). The channel rows come from
`signoff sim signoff/oloramp.toml channel --corner tt,ss_cold,ss_hot,ff_hot` and the other rows from
`signoff run signoff/oloramp.toml`, both run on 2026-12-20 on the cells of commit 5ebc9d2.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Met |
|---|---|---|---|---|---|---|
| codes_typical, codes: largest code error after endpoint correction, both lines | 2 LSB | CH_ERR_TT | CH_ERR_SSC | CH_ERR_SSH | CH_ERR_FFH | CH_MET |
| column_current: one column, mean over a line | 3 uA (tt) | CH_COL | | | | CH_COL_MET |
| column_current_stretch | 1.5 uA (tt) | CH_COL | | | | stretch, CH_STRETCH |
| ramp_current: shared generator, mean over a line | 1000 uA (tt) | CH_RAMP | | | | CH_RAMP_MET |
| offset: residual sigma at the pixel, 30 samples | 1.0 mV | 1.66 mV over 28 samples, 2 samples beyond 8 mV | | | | no |
| noise: input-referred estimate at 85 C | 450 uV | 497.9 | 460.3 | 460.3 | 575.8 | no |
| buffer_phase_margin | 55 deg | 75.9 | 77.9 | 81.2 | 66.3 | yes |
| loop_phase_margin | 55 deg | 72.1 | 75.7 | 77.6 | 62.0 | yes |
| startup: settling after the supply ramp | 20 us | 1.92 | 2.72 | 2.98 | 1.72 | yes |
| trim: span error at the chosen code (code) | 0.5 LSB | 0.14 (122) | 0.09 (221) | 0.03 (201) | 0.09 (37) | yes |
| boundary_dnl, monotonic, inl_stretch, agreement | | model not built | | | | no |
| logic_bench, logic_reset, setup_slack, hold_slack, routing | | logic bench and flow not built | | | | no |

Codes of the five columns at tt, both judged lines (they follow a trim line, so every line
starts from buses that have just swept):

CH_CODES


Every figure is from the transistor schematic (xschem leaf cells netlisted by the build, with
estimated wire loads); nothing here is extracted from a layout yet, and the real-number model does
not exist yet. The rows that are not met, and the parts not built, are listed in
`signoff/pending` with their reasons.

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
| doc/ | design review, design failures |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, the sky130A kit under `PDK_ROOT`, Python 3
with pytest, and `signoff`.

CI_TIME
