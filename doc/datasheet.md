# Oloramp datasheet

Oloramp is a 10-bit column-parallel multiple-ramp single-slope (MRSS) ADC channel for a 1.8 V
SKY130 CMOS image sensor. One shared generator drives four ramp buses, and each bus covers a
quarter of the 1.0 V pixel swing. Every column couples its pixel and a selected bus onto one
summing node X, picks its segment with two coarse comparisons against the held bus starts, and
resolves it in a 256-count fine sweep, as in the MRSS architecture of Snoeij's thesis
(Analog Signal Processing for CMOS Image Sensors, section 4.2.3). A line takes 288 counts of a
10 MHz clock (28.8 us) and returns a 10-bit code per column. The ramp slope is trimmed by an
8-bit code, and the three boundary steps are measured for correction in the sensor's ISP.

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

One LSB is 0.977 mV at the pixel and one count of the fine sweep. Bus k holds at
0.40 V + k x 250 mV and rises 250 mV during the sweep. The code rises with the pixel's step
below its reset level.

## Pins

### Channel

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground and substrate |
| IBIAS | input, current | 4 uA sunk into the pin in every testbench | bias reference, taken by an NMOS diode in ramp_source and mirrored by the generator and every column |
| VREF | input | 0.400 V | auto-zero level of X, held start of RAMP0 and reference of the string current, so the full scale tracks it |
| TRIM[7:0] | input | CMOS, static | ramp slope trim code, binary with TRIM7 the MSB, picked by the slope testbench at the operating supply and temperature and picked again when either moves; a code held from 27 C and 1.8 V fails the codes row at ss_cold |
| CLK | input | CMOS, 10 MHz | count clock, one count a period |
| RST_N | input | CMOS, active low, asynchronous | resets the control block, and the first rising CLK edge after release starts count 0 of line 0 |
| PIX*n* | input, one a column | reset level, then up to 1.0 V below it (1.4 V reset in the testbenches) | pixel column line, a source follower with its own output impedance (5 kOhm on 1 pF in the testbenches) |
| CODE*n*[9:0] | output, one a column | CMOS | code of column *n*, loaded at the rising CLK edge that starts count 0 and held for the next line |

The first line after reset returns its codes at the start of the second.

### Ramp generator (ramp_generator)

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| VDD, VSS | supply | as the channel pins | supply and ground |
| IBIAS | input | NMOS mirror gate line | bias from the channel pin |
| VREF | input | 0.400 V, about 1.6 uA (1.5 to 1.9 uA over the corners) drawn by the string's divider | held level of RAMP0 and string reference |
| TRIM0 to TRIM7 | input | CMOS | binary weights of the PMOS trim DAC, on a fixed base of 512 units |
| RUN | input | CMOS, high runs | integrator runs while high and holds every bus at its start while low |
| RAMP0 to RAMP3 | output | bus k from 0.40 V + k x 250 mV, 250 mV of sweep | ramp buses, each driving 20 pF of column wiring |

### Column (column)

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| VDD, VSS | supply | as the channel pins | supply and ground |
| IBIAS | input | NMOS mirror gate line | bias of the preamp stages and the latch |
| VREF | input | 0.400 V | auto-zero level of X |
| PIX | input | as the channel pin | pixel, coupled to X through C_P |
| RAMP0 to RAMP3 | input | as the generator's outputs | the four buses, one coupled to X through C_R |
| SEL0 to SEL3 | input | CMOS, one-hot, high selects | ramp-select mux, break-before-make |
| AZ | input | CMOS, high closes | input auto-zero switch, clamps X to VREF |
| AZO | input | CMOS, high closes | output offset storage switches |
| EQ | input | CMOS, high closes | equalises the preamp outputs |
| CLK | input | CMOS | strobe from the control block, the latch deciding at its rising edge |
| CMP | output | CMOS | high once the selected bus has crossed the pixel's level, held between strobes |
| X | probe | near VREF at every decision | summing node, for testbenches only |
| RSEL | probe | the selected bus | mux output at the bottom plate of C_R, for testbenches only |

### Control block (mrss_control)

| Port | Direction | Meaning |
|---|---|---|
| clk | input | count clock |
| rst_n | input | asynchronous reset, active low |
| cmp[COLUMNS-1:0] | input | comparator outputs, sampled at the falling edge half a count after each strobe |
| run | output | integrator run, from count 29 (head start of HEAD_START half counts before the window, 6 by default) |
| az, azo, eq | output | auto-zero, output storage and equalising switches of every column |
| strobe | output | the clock gated to counts 21, 27 and 32 to 287, to every column's CLK |
| sel[COLUMNS-1:0][3:0] | output | one-hot bus select of each column |
| code[COLUMNS-1:0][9:0] | output | code of each column |
| done | output | high during count 0 of every line after the first, when the codes of the line before are loaded |

The parameters are COLUMNS (7 in the channel testbench, 5 in the logic testbench and 32 in the flow) and HEAD_START (6 half counts, so the ramp
starts 3 counts before the window, one count more than the comparator's and buses' lag). Every output reaches the analog cells through a transistor
driver on VDD.

### Leaf cells

| Cell | Ports |
|---|---|
| ramp_source | VDD VSS IBIAS VREF TRIM0 to TRIM7 RUN TAP0 SUM FB TOP |
| ramp_string | VDD VSS IBIAS VREF TOP TAP0 TAP1 TAP2 REPLICA SENSE |
| ramp_buffer_p, ramp_buffer_n | VDD VSS IBIAS IN FB OUT |
| column_input | VDD VSS PIX RAMP0 to RAMP3 SEL0 to SEL3 RSEL X |
| comparator | VDD VSS IBIAS VREF X AZ AZO EQ CLK CMP |

FB is each amplifier's inverting input. The level above joins it to the amplifier's output, so
that the stability testbench can open every loop at a gate.

## Line timing

Strobes come at rising clock edges, and each decision is sampled at the falling edge half a
count later, where the mux also switches. EQ changes on both edges. Lines follow each other
with no gap. In the channel testbench's judged line (extracted columns, schematic generator) the comparator
outputs follow their strobe edge by at most 10.0 ns at tt, 38.9 ns at ss_cold, 17.1 ns at ss_hot and 5.8 ns at ff_hot
(CI run of a5b59bc). The same line with its levels 1.5 LSB beside every boundary gave 43.5 ns at
ss_cold (`signoff sim` on a scratch copy of the deck with those levels, extracted columns,
outside CI). The control block's constraints take 44 ns for them, and the
flow then gives 3.71 ns of setup slack at the slow corner with a 5% derate (same CI run). A level
nearer a comparator's threshold decides later than these, into the rest of the half count.

| Count | Phase | What happens |
|---|---|---|
| 0 | auto-zero | AZ, AZO and EQ close, X is clamped to VREF, the integrator is held |
| 0.5 | | mux to RAMP0 |
| 0 to 4 | | the pixel column line returns to its reset level while X is clamped |
| 4.5 | | EQ opens |
| 8 | | AZ opens |
| 12 | | AZO opens, so the injection and kT/C of the input switch are stored |
| 12.5 | settle | mux to RAMP2 at its held start, EQ closes |
| 13 to 16 | | the pixel column line steps to its signal level |
| 16.5 | | EQ opens |
| 21 | coarse | first strobe, 4.5 counts after EQ opens |
| 21.5 | | decision sampled, mux to RAMP1 (crossed) or RAMP3, EQ closes |
| 22 | | EQ opens |
| 27 | | second strobe |
| 27.5 | | decision sampled, mux to segment k, EQ closes |
| 28 | fine | EQ opens |
| 29 | | RUN rises, 3 counts ahead of the window |
| 32 to 287 | | fine window, counter 0 to 255, one strobe each count |
| 288 (0) | end | code = 256k plus the count of the first strobe that saw the crossing, or 256k + 255 when the sweep never crosses |

Every coarse strobe follows its equalisation by at least 4.5 preamp time constants, so the
conversion from the first coarse strobe to the last fine strobe takes 267 counts against the
specification's 264, and the segment pick takes counts 21 to 27 after RAMP2 is selected at
12.5 against its 8 counts. Both are listed as not met below.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Count clock | 10 MHz |
| VREF | 0.400 V |
| IBIAS | 4 uA (testbench value) |
| Pixel swing | 1.0 V downward from the reset level |
| Bus load | 20 pF of column wiring on each of RAMP0 to RAMP3 |

The sign-off runs at four corners.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

The block testbenches at the other crossings of these ranges run outside CI and are recorded
in `doc/crossings.rst`.

## Results over corners and mismatch

Every figure in this section is from one run, the clean-clone `.ci/run` of commit a5b59bc
(2026-12-23).
The two tables below were generated from that run's spec/values.csv files by

    python3 doc/datasheet_tables.py build/signoff/oloramp/spec/values.csv column=build/signoff/column/spec/values.csv

and pasted here unchanged. The script takes each limit from the locked limits files and each
project row from `signoff/oloramp.toml`, and says whether a figure comes from the real-number
model, the schematic or the extracted column. Sampled rows give the worst sample in the corner
table, and their worst, mean, sigma (n - 1) and the count of samples within the limit in the
second table. A row judged on a statistic gives that statistic. The verdict on every row is
signoff's own, in the spec/table.md of the same run: every row is met except column_current,
boundary_dnl, coarse_fine_gap and first_code_error, which stand on `signoff/pending`, and the two
stretch rows. The offset row is
judged at tt only, where its 30 samples run.

Figures from build/signoff/oloramp/spec/values.csv (oloramp), build/signoff/column/spec/values.csv (column).

| Row | Parameter | Limit | Figure from | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| oloramp: `codes_typical` | Five columns, one line, largest code error after endpoint gain and offset correction | at most 2 LSB | extracted column, other blocks schematic | 1.245 | n/a | n/a | n/a |
| oloramp: `codes` | Five columns, one line, two levels straddling a segment boundary, largest code error after endpoint gain and offset correction | at most 2 LSB | extracted column, other blocks schematic | 1.245 | 1.261 | 0.9934 | 1.258 |
| oloramp: `column_current` | Mean supply current of one column over a whole line | at most 3 uA | extracted column, other blocks schematic | 3.584 | n/a | n/a | n/a |
| oloramp: `column_current_stretch` (stretch) | Mean supply current of one column over a whole line | at most 1.5 uA | extracted column, other blocks schematic | 3.584 | n/a | n/a | n/a |
| oloramp: `ramp_current` | Mean supply current of the shared ramp generator over a whole line | at most 1000 uA | schematic | 820.5 | n/a | n/a | n/a |
| oloramp: `offset` | Residual comparator offset after auto-zero, referred to the pixel input, sigma over a fixed-seed mismatch run | sigma at most 1 mV | extracted column | 0.7742 (sigma of 30 samples) | no figure | no figure | no figure |
| oloramp: `noise` | Input-referred noise including auto-zero kT/C, estimated from .noise at 85 C | at most 450 uV rms, at temp 85 | extracted column, other blocks schematic | 380.9 (temp=85) | 356.1 (temp=85) | 356.1 (temp=85) | 419.5 (temp=85) |
| oloramp: `buffer_phase_margin` | Least phase margin of the four ramp buffers, each driving its 20 pF column bus | at least 55 deg | schematic | 76.37 | 78.23 | 81.55 | 65.41 |
| oloramp: `loop_phase_margin` | Least phase margin of every other feedback loop: the integrator and any bias or common-mode loop | at least 55 deg | schematic | 67.04 | 66.89 | 67.09 | 61.37 |
| oloramp: `startup` | Time from the end of the supply ramp until every bias and reference node is within 1% of its final value | at most 20 us | schematic | 7.38 | 9.18 | 10.76 | 6.18 |
| oloramp: `trim` | Ramp span against the string step at the trim code that the slope bench picks | at most 0.5 LSB | schematic | 0.02562 | 0.1018 | 0.01864 | 0.08053 |
| oloramp: `boundary_dnl` | Largest boundary step after slope trim, with buffer and string offsets from the mismatch run | at most 2.5 LSB | model | 3.641 (worst of 20) | 3 (worst of 20) | 3.266 (worst of 20) | 3.734 (worst of 20) |
| oloramp: `monotonic` | 1 when every code of a full input sweep is at least the code before it | at least 1 | model | 1 (worst of 20) | 1 (worst of 20) | 1 (worst of 20) | 1 (worst of 20) |
| oloramp: `inl_stretch` (stretch) | Endpoint INL over a full sweep with boundary steps left uncorrected | at most 1.5 LSB | model | 3.574 (worst of 20) | 3.601 (worst of 20) | 2.512 (worst of 20) | 3.713 (worst of 20) |
| oloramp: `agreement` | Largest code difference between the model and the transistor channel on the five-column line | at most 1 LSB | model against transistors | 1 | n/a | n/a | n/a |
| oloramp: `logic_bench` | Failed checks of the self-checking bench around the model | at most 0 | RTL in Icarus | 0 | n/a | n/a | n/a |
| oloramp: `logic_reset` | Outputs still unknown after reset | at most 0 | RTL in Icarus | 0 | n/a | n/a | n/a |
| oloramp: `setup_slack` | Worst setup slack at the slow corner with a 5% derate | at least 0 ns | sky130_fd_sc_hd flow | 3.711 | n/a | n/a | n/a |
| oloramp: `hold_slack` | Worst hold slack at the fast corner with a 5% derate | at least 0 ns | sky130_fd_sc_hd flow | 0.14 | n/a | n/a | n/a |
| oloramp: `routing` | Violations left after detailed routing | at most 0 | sky130_fd_sc_hd flow | 0 | n/a | n/a | n/a |
| oloramp: `codes_low_supply` (project row) | The codes row at ff, 85 C and 1.62 V: seven columns, four of them 0.75 to 2.5 LSB above the 512 boundary | at most 2 LSB, at vdd 1.62 | extracted column, other blocks schematic | n/a | n/a | n/a | 1.749 (vdd=1.62) |
| oloramp: `boundary_decisions` (project row) | Coarse decisions that pick the wrong segment, pixel 3 LSB either side of each boundary, preamp offset at plus and minus three sigma | at most 0 | extracted column | 0 | 0 | 0 | 0 |
| oloramp: `coarse_fine_gap` (project row) | Largest distance between a column's threshold at the coarse strobe that decides a boundary and its own fine threshold, pixel within 1 LSB of each boundary, preamp offset at plus and minus three sigma | at most 0.5 LSB | extracted column | 0.5645 | 1.262 | 0.6844 | 0.46 |
| oloramp: `first_code_error` (project row) | Largest distance between a column's threshold at the first fine strobe and its own fine threshold, the error in the width of each segment's first code, same columns | at most 0.5 LSB | extracted column | 0.5575 | 1.457 | 1.649 | 0.3415 |
| oloramp: `noise_every_decision` (project row) | Input-referred noise estimate at 85 C, the worst of the decisions on each of the four buses with the generator held and running, with the auto-zero samples | at most 450 uV rms, at temp 85 | extracted column, other blocks schematic | 380.9 (temp=85) | 356.1 (temp=85) | 356.1 (temp=85) | 419.5 (temp=85) |
| oloramp: `boundary_steps_nominal` (project row) | Largest boundary step after slope trim on nominal devices | at most 2.5 LSB | model | 0.5156 | n/a | n/a | n/a |
| column: `offset` | Residual comparator offset after auto-zero, referred to the pixel input, sigma over a fixed-seed mismatch run on the drawn and extracted column | sigma at most 1 mV | extracted column | 0.7742 (sigma of 30 samples) | no figure | no figure | no figure |

| Row | Corner | Samples | Worst | Mean | Sigma (n-1) | Samples within the limit |
|---|---|---|---|---|---|---|
| oloramp: `boundary_dnl` | tt | 20 of 20 | 3.641 | 1.638 | 0.7378 | 17 of 20 |
| oloramp: `boundary_dnl` | ss_cold | 20 of 20 | 3 | 1.464 | 0.652 | 18 of 20 |
| oloramp: `boundary_dnl` | ss_hot | 20 of 20 | 3.266 | 1.808 | 0.6492 | 17 of 20 |
| oloramp: `boundary_dnl` | ff_hot | 20 of 20 | 3.734 | 1.824 | 0.7183 | 17 of 20 |
| oloramp: `monotonic` | tt | 20 of 20 | 1 | 1 | 0 | 20 of 20 |
| oloramp: `monotonic` | ss_cold | 20 of 20 | 1 | 1 | 0 | 20 of 20 |
| oloramp: `monotonic` | ss_hot | 20 of 20 | 1 | 1 | 0 | 20 of 20 |
| oloramp: `monotonic` | ff_hot | 20 of 20 | 1 | 1 | 0 | 20 of 20 |
| oloramp: `inl_stretch` (stretch) | tt | 20 of 20 | 3.574 | 1.43 | 0.6417 | 14 of 20 |
| oloramp: `inl_stretch` (stretch) | ss_cold | 20 of 20 | 3.601 | 1.641 | 0.6275 | 8 of 20 |
| oloramp: `inl_stretch` (stretch) | ss_hot | 20 of 20 | 2.512 | 1.903 | 0.4524 | 5 of 20 |
| oloramp: `inl_stretch` (stretch) | ff_hot | 20 of 20 | 3.713 | 1.689 | 0.6472 | 10 of 20 |

## Column current and logic power

The column's analog current and the control block's power per column are the two costs that
scale with the number of columns.

| Part | Figure at tt | Source |
|---|---|---|
| Analog column, mean supply current over a line | 3.58 uA (6.5 uW at 1.8 V) | channel testbench, largest of seven columns, extracted column |
| Control block, power per column | 2.86 uW at 10 MHz | flow testbench, routed bank of 32 columns on sky130_fd_sc_hd |

The column figure is the channel testbench's column_current_ua and the logic figure the flow
testbench's logic_power_uw_per_column, from OpenROAD's power report at the typical Liberty
corner with one line of the logic testbench's switching activity, both in the same CI run. The
logic's aim was under 1 uW a column; the clock tree's buffers take about a third of it.

## Not met

These items stand in `signoff/pending`, and no release is cut while one does. The figures are
from the same CI run.

- Column current is 3.58 uA at tt on the extracted column against 3 uA, the largest of the seven
  columns. Of this, 1.89 uA is bias and about 1.7 uA is drawn by the latch, its clock and its
  output buffers at the strobe every count, about half of it in charging their drawn wiring.
  Two latch changes took it to 3.20 uA and were taken back, because the agreement row failed
  with them; the attempts are in `doc/column_current.rst` and `doc/design_failures.rst`. The
  stretch row of 1.5 uA is not met either.
- The largest boundary step after trim is 3.73 LSB at ff_hot, 3.64 at tt, 3.27 at ss_hot and
  3.00 at ss_cold over 20 samples each, against 2.5 LSB, with 11 samples of 80 over (model). The
  ramp buffers have 0.47 to 0.86 mV of offset sigma against the plan's 0.35 mV, and the slope spreads over the samples with the corners near the ends of the trim
  range. Five attempts are recorded in `doc/design_failures.rst`. The stretch row on INL with the
  steps uncorrected (1.5 LSB) is not met either, at 2.5 to 3.7 LSB worst.
- A column's coarse threshold sits up to 1.26 LSB (ss_cold) from its own fine threshold and its
  first fine strobe up to 1.65 LSB (ss_hot), against 0.5 LSB, with the preamp pair at three
  sigma (boundary testbench, extracted column). The auto-zero leaves about 7% of the first
  stage's offset unstored at ss_hot; the offset at ss_hot and ss_cold, run outside CI, is 1.000
  mV and at least 1.142 mV against 1.0 mV, with one ss_cold sample beyond the -5.0 mV start
  of the sweep (`doc/crossings.rst`). Four tries are recorded in
  `doc/design_failures.rst`.
- Conversion takes 267 counts from the first coarse strobe against 264, and the segment pick
  misses its 8 counts (see the line timing above).

## Plots

### Transfer and DNL (model)

![Transfer and DNL of the real-number model at tt on nominal devices](model_transfer_tt.png)

This plot is from the real-number model at tt on nominal devices, in the clean-clone CI run of
commit 3869c82 (the same figures as the runs of 457d451 and a5b59bc, which did not change the
model or its blocks; the model run of the row boundary_steps_nominal, with its parameters from the
schematic generator and the extracted column). It is drawn by

    python3 doc/plot_transfer.py build/signoff/oloramp/spec/model/tt/model_sweep.txt doc/model_transfer_tt.png TITLE

and needs matplotlib. The DNL of each code is its width between the levels where it and the
next code first appear, against the mean code width between codes 1 and 1023. The dashed lines
mark the three segment boundaries.

Note that the DNL of a single code at a boundary is not the boundary step of the boundary_dnl
row, which compares the codes 8 either side of the boundary net of the local code widths. In
this run the codes beside each boundary are within 0.5 LSB of the mean width (DNL +0.25 and
0.00 at codes 255 and 256, +0.50 and +0.13 at 511 and 512, +0.13 and +0.38 at 767 and 768),
because the ramp leads the strobes by about one count past the comparator's and the buses' lag,
and the boundary steps of the same run are at most 0.52 LSB.

### Buses over a line (extracted column, schematic generator)

![Buses, pixels and X of every column over the trim line and the judged line at tt](channel_tt.png)

This plot is from the channel testbench's table at tt in the clean-clone CI run of commit
a5b59bc, with every column extracted and the ramp generator as its transistor schematic.

### Layout

![The column drawn in Magic: mux and coupling capacitors at the top, comparator below](column_layout.png)

The column as drawn in Magic by `make layout`; its scripts are unchanged since commit 2065801. C_P and C_R are four
interleaved units each inside a ring of dummies, each preamp input pair is an ABBA row, the
output offset storage capacitors sit inside a ring of dummies, and the auto-zero switch on X has
its dummy beside it. The latch is at the far end from X. The cell is 51.8 x 184.8 um.

## References

- M. F. Snoeij, Analog Signal Processing for CMOS Image Sensors (PhD thesis, Delft University
  of Technology, 2007), section 4.2.3 (Multiple-Ramp Single-Slope ADC Architecture), section
  5.2 (Column Comparator Design) and section 6.3 (Multiple Ramp Generator Design).
