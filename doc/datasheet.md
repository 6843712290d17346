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
| TRIM[7:0] | input | CMOS, static | ramp slope trim code, binary with TRIM7 the MSB, picked by the slope testbench at each corner |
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
| VREF | input | 0.400 V | held level of RAMP0 and string reference |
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
| run | output | integrator run, from count 30 (head start of HEAD_START half counts before the window) |
| az, azo, eq | output | auto-zero, output storage and equalising switches of every column |
| strobe | output | the clock gated to counts 21, 27 and 32 to 287, to every column's CLK |
| sel[COLUMNS-1:0][3:0] | output | one-hot bus select of each column |
| code[COLUMNS-1:0][9:0] | output | code of each column |
| done | output | high during count 0 of every line after the first, when the codes of the line before are loaded |

The parameters are COLUMNS (5 in the testbenches) and HEAD_START (4 half counts, so the ramp
starts 2 counts before the window). Every output reaches the analog cells through a transistor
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
with no gap.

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
| 30 | | RUN rises, 2 counts ahead of the window |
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

The results tables are produced from the spec/values.csv files that `signoff run` writes for
each configuration, by

    python3 doc/datasheet_tables.py build/signoff/oloramp/spec/values.csv build/signoff/column/spec/values.csv

on the clean-clone CI run (`.ci/run`) that this datasheet is released with. That run is not
made yet, and its commit is to be named here. A values.csv outside build/signoff/NAME/spec/ is
read as that of `signoff/oloramp.toml` unless it is given as `NAME=PATH`. Every figure in the
tables is that of the named run. The script takes each limit from the locked
limits files and each project row from `signoff/oloramp.toml`, and says whether a figure comes
from the real-number model, the schematic or the extracted column. Sampled rows give the worst
sample in the corner table, and their worst, mean, sigma (n - 1) and the count of samples
within the limit in the second table. A row judged on a statistic gives that statistic. The
verdict on every row is signoff's own, in the spec/table.md of the same run. Rows with no
figure in the files are listed under the tables, and `--every-row` makes them an error.

**Provisional.** The tables below are not sign-off results. They were generated by the command
above from two scratch `signoff sim` runs on an uncommitted revision, the model testbench at tt
with three mismatch samples and the trim testbench at tt, and they cover four rows at one
corner. They are to be replaced by the tables of the clean-clone CI run.

Figures from /tmp/model_sim_tt/spec/values.csv (oloramp), /tmp/sim_trim2/spec/values.csv (oloramp).

| Row | Parameter | Limit | Figure from | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| `trim` | Ramp span against the string step at the trim code that the slope bench picks | at most 0.5 LSB | schematic | 0.06291 | no figure | no figure | no figure |
| `boundary_dnl` | Largest boundary step after slope trim, with buffer and string offsets from the mismatch run | at most 2.5 LSB | model | 5.031 (worst of 3) | no figure | no figure | no figure |
| `monotonic` | 1 when every code of a full input sweep is at least the code before it | at least 1 | model | 1 (worst of 3) | no figure | no figure | no figure |
| `inl_stretch` (stretch) | Endpoint INL over a full sweep with boundary steps left uncorrected | at most 1.5 LSB | model | 4.216 (worst of 3) | no figure | no figure | no figure |

| Row | Corner | Samples | Worst | Mean | Sigma (n-1) | Samples within the limit |
|---|---|---|---|---|---|---|
| `boundary_dnl` | tt | 3 of 20 | 5.031 | 2.974 | 2.19 | 1 of 3 |
| `monotonic` | tt | 3 of 20 | 1 | 1 | 0 | 3 of 3 |
| `inl_stretch` (stretch) | tt | 3 of 20 | 4.216 | 2.663 | 1.557 | 1 of 3 |

Rows with no figure in these files:

- `codes_typical`
- `codes`
- `column_current`
- `column_current_stretch` (stretch)
- `ramp_current`
- `offset`
- `noise`
- `buffer_phase_margin`
- `loop_phase_margin`
- `startup`
- `agreement`
- `logic_bench`
- `logic_reset`
- `setup_slack`
- `hold_slack`
- `routing`
- `boundary_decisions` (project row)
- `boundary_steps_nominal` (project row)

## Column current and logic power

The column's analog current and the control block's power per column are the two costs that
scale with the number of columns.

| Part | Figure at tt | Source |
|---|---|---|
| Analog column, mean supply current over a line | not yet recorded | channel testbench, extracted column |
| Control block, power per column | not yet recorded | flow testbench, sky130_fd_sc_hd |

The column figure is the channel testbench's column_current_ua (the largest of its five
columns) and the logic figure is the flow testbench's logic_power_uw_per_column (from the logic
testbench's switching activity), both printed in the same CI run as the tables above.

## Not met

These items stand in `signoff/pending`, and no release is cut while one does. The figures are
from the clean-clone CI run of commit 3fc66d8.

- Column current is 3.57 uA at tt on the extracted column against 3 uA. Of this, 1.89 uA is
  bias and about 1.7 uA is drawn by the latch, its clock and its output buffers at the strobe
  every count, about half of it in charging their drawn wiring. Three attempts are recorded in
  `doc/design_failures.rst`, and a bias shared across a bank with a narrower latch is written
  up in `doc/column_current.rst` and not built. The stretch row of 1.5 uA is not met either.
- Conversion takes 267 counts from the first coarse strobe against 264, and the segment pick
  misses its 8 counts (see the line timing above).
- The clean-clone CI run takes 1843 s on 8 cores, 43 s over its 30 minutes (168 core-minutes,
  inside 180).
- The list also holds, as not built, the model's boundary_dnl and monotonic rows, the
  agreement row, the logic_bench and logic_reset rows, the setup_slack, hold_slack and routing
  rows of the flow, the real-number model, the planted circuit fault that moves a model figure
  and the planted logic fault.

## Plots

### Transfer and DNL (model)

![Transfer and DNL of the real-number model at tt on nominal devices](model_transfer_tt.png)

This plot is from the real-number model at tt on nominal devices, in the scratch run
model_sim_nom (`signoff sim` of the model testbench at tt with no mismatch, on an uncommitted
revision), and is provisional like the tables above. It is drawn by

    python3 doc/plot_transfer.py SWEEP doc/model_transfer_tt.png TITLE

from the model_sweep.txt that the model testbench writes (spec/model/tt/ of a run that holds
the nominal model row), and needs matplotlib. The DNL of each code is its width between the
levels where it and the next code first appear, against the mean code width between codes 1
and 1023. The dashed lines mark the three segment boundaries.

Note that the DNL of a single code at a boundary is not the boundary step of the
boundary_dnl row, which compares the codes 8 either side of the boundary net of the local code
widths. In this run code 255 is 1.875 LSB wide and code 256 is missing, and codes 511 and 767
are 2.0 and 1.6 LSB wide, while the three boundary steps of the same run are each 0.125 LSB in
magnitude.

### Buses over a line (extracted column, schematic generator)

![Buses, pixels and X of every column over the trim line and the judged line at tt](channel_tt.png)

This plot is from the channel testbench's table at tt in the clean-clone CI run of commit
2065801, with every column extracted and the ramp generator as its transistor schematic.

### Layout

![The column drawn in Magic: mux and coupling capacitors at the top, comparator below](column_layout.png)

The column as drawn in Magic by `make layout` at commit 2065801. C_P and C_R are four
interleaved units each inside a ring of dummies, each preamp input pair is an ABBA row, the
output offset storage capacitors sit inside a ring of dummies, and the auto-zero switch on X has
its dummy beside it. The latch is at the far end from X. The cell is 51.8 x 184.8 um.

## References

- M. F. Snoeij, Analog Signal Processing for CMOS Image Sensors (PhD thesis, Delft University
  of Technology, 2007), section 4.2.3 (Multiple-Ramp Single-Slope ADC Architecture), section
  5.2 (Column Comparator Design) and section 6.3 (Multiple Ramp Generator Design).
