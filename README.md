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

RESULTS_TABLE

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
