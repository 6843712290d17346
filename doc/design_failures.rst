Design failures
===============

Each note gives what failed, why, and what was changed. Every figure is from the schematic, at
tt, unless the note names the extracted column or another corner, and each note names the run it
came from. Runs named "block
bench" were scratch decks around one cell during its first cut; they are not kept in the
project, so their figures are history. The present figures are in the README, from the CI run
recorded there.

Standard PMOS pairs have no headroom at VREF
--------------------------------------------

*Run: block benches of the column and of the ramp generator (operating points at tt).*

The plan put pfet_01v8 in the comparator preamp and in the PMOS-input buffers. At 0.5 uA a
pfet_01v8 of W=4 L=2 needs about 1.1 V of gate drive, so with its gate at 0.40 V the tail node
sits near 1.5 V and the tail device has about 0.1 V left at 1.62 V. The same holds for the
integrator pair (gates at 0.40 V) and the string's reference amplifier. We use pfet_01v8_lvt in
these four places, with the n-well tied to the pair's source. The mismatch constant rises from
5.86 to 10.89 mV um, which the offset budget must now carry.

Buffers need more current than planned
--------------------------------------

*Run: block bench of the ramp generator (first cut). The CI run in the README reads 786 uA for the generator after the later loop changes.*

The two-stage buffers settle a 20 pF bus within 0.25 LSB one count after five columns switch
onto it only with about 112 uA in the second stage, because gm/Id stays near 20 there. Each
buffer draws 135 to 150 uA against 80 uA planned, and the generator 751 uA against 500 uA
planned (limit 1 mA).

Integrating capacitor reduced to 16 pF
--------------------------------------

*Run: block bench of the ramp generator (first cut, two sweeps).*

With 20 pF and 2.5 kOhm segments the held buses were about 0.1 mV from their starts at count 12
after a full sweep, on the limit. The capacitor is 16 pF (four 4 pF MIM plates), which gives a
121 ns recovery time constant and leaves at most 25 uV at count 12. The ramp current scales to
about 0.16 uA.

Trim DAC units
--------------

*Run: block bench of the ramp generator (first cut, codes 0 and 255).*

Binary weights made of single devices of different width gave a lopsided trim range (-17% to
+30%), and splitting a unit into fingers at L=4 stops ngspice with "Vsat not positive". The DAC
is one W=2 L=4 unit repeated with m on two lines (a unit line and a sixteenth line) above a
fixed base.

Ramp current drifted across corners
-----------------------------------

*Run: ``signoff sim`` of the trim bench at the four corners, before and after the change.*

With a base of 45 units the trim bench found no code at ss_cold (span 21% short at code 255)
nor at ff_hot (span too long at code 1). The ramp current passed through two mirrors made of
devices of different width in moderate inversion (W=1.57 against W=4, and W=1 against W=10),
whose ratio moves with process and temperature. Both mirrors are now built from identical
units (the reference device copied as it is, and a sink of one W=1 L=4 unit against a diode of
ten), which left a spread of -15% to +5% of span against the step. The base is now 32 units,
so the trim covers about 20% each way in steps of 0.16%.

Trim bits lost to switch leakage
--------------------------------

*Run: ``signoff sim`` of the trim bench at the four corners; the final codes are those of the CI run in the README.*

Once the string step was right at ff_hot (next note), the trim bench found no code there within
0.5 LSB (best 1.08 LSB). The lower DAC line gave about half its designed weight at 85 C,
because its units carried only 2.4 nA against the leakage of minimum-length bit switches. Every
DAC unit now carries four times the current (the sink mirror is 1:40 instead of 1:10) and the
bit switches are L=0.5. The trim bench then finds a code at every corner: 122 at tt, 221 at
ss_cold, 201 at ss_hot and 37 at ff_hot, each within 0.15 LSB.

Loops at the fast hot corner
----------------------------

*Run: ``signoff sim`` of the stability and trim benches at the four corners before the change, and the CI run in the README after it. The 0.2515 V step is from an operating point at ff_hot.*

At ff_hot the integrator had 29 degrees of phase margin held and 37 running, the buffers about
50, and the held step read 0.287 V instead of 0.250 V. At 1.98 V the control node of the
string's reference amplifier sat above its own tail, so one input device went into triode, the
loop lost its gain and the string current rose by 15%. That extra current came out of the
integrator's output stage and left its second stage with 17 uA, which halved its gain and
moved the nulling zero into the right half plane. The reference amplifier now has a longer pair
and mirror and its output devices run at about 0.4 V overdrive, the integrator's output stage
carries 180 uA with a matching second stage and a 3 kOhm nulling resistor, and both buffers have
larger Miller capacitors and nulling resistors. Every loop now has at least 62 degrees at every
corner and the step is 0.2515 V at ff_hot.

RUN fought its own buffer
-------------------------

*Run: the first channel run at tt and a 4.5 us cut of it.*

The first channel run converted nothing: RUN sat at 0.32 V and the ramp never started. Inside
ramp_source the buffered copy of RUN was a net named run, which xschem keeps apart from the
port RUN but SPICE, being case-insensitive, joins to it. The cell's own inverter pair then
latched its input against the control driver. The block bench had driven RUN from an ideal
source through 1 kOhm, which won the fight. The net is now run_on, and no schematic has two
names that differ only in case.

Channel codes over 2 LSB at tt
------------------------------

*Run: ``signoff sim`` of the channel bench at tt on the first-cut comparator, then the CI run in the README.*

The first channel run that converted (first-cut comparator, before the loop and DAC changes)
read codes 0, 260, 510, 510 and 994 for the levels 3.52, 259.5, 511.26, 512.77 and 991.5 on
both judged lines, 2.45 LSB after endpoint correction against 2 LSB. Two things show in it:

- The level at 3.5 LSB read 0. The comparator's systematic offset of that time, about -2 mV at
  the pixel, moved every crossing about two counts early, which pushed the black end below the
  first strobe. The endpoint line through that clipped code tilts every other error.
- The levels at 511.26 and 512.77, which straddle the boundary between the PMOS-input and
  NMOS-input buffers, read the same code, so RAMP2 starts about 1.5 LSB above where RAMP1 ends.

The comparator's systematic offset is now about +0.4 mV (equal buffers on the latch outputs),
and the generator's loops and trim DAC were changed since. The present cells read 1.76 LSB at
tt and 0.90 LSB at ff_hot, but 7.40 LSB at ss_cold and 5.29 LSB at ss_hot (the CI run recorded
in the README). At ss_cold the codes are 5, 263, 512, 512 and 1003. The held levels there are
right (steps of 0.2490 V within 0.2 mV), but the top level reads about 8 codes above its place
on the scale of that corner, and both boundary levels read the first code of segment 2. We
have not yet found whether the top buffer loses headroom near 1.40 V at 1.62 V, or whether
RAMP2 starts its sweep above its held level. The codes row stays open for these two corners.

Replica stack did not converge at ss
------------------------------------

*Run: the offset bench at ss_cold and ss_hot (nominal devices) and operating points of the stack alone.*

The operating point of the column failed at ss_cold and ss_hot (NaN on every node), so the
offset, noise and start-up benches could not run there. The cause is the replica that biases
the preamp's triode loads: nfet_01v8 at W=0.42 L=20 in series does not converge at ss, while
L=18 does (lengths over 20 have no model). The eight replica devices are now L=18 each, 144 um
in series against 148 um before.

Integrator kick on VREF
-----------------------

*Run: block bench of the ramp generator (first cut).*

When the loop returns to hold, the step on the summing node reaches VREF through the bench
source and moves the string current, which left up to 174 uV on RAMP3 at count 12. The string
takes VREF through a 50 kOhm and 2 pF filter.

Auto-zero switch injection
--------------------------

*Run: block bench of the column (first cut, one line).*

The auto-zero switch on X left a step of -3.5 mV at X when it opened. A half-size dummy on X,
driven by the inverted auto-zero signal, cuts this to +0.2 mV.

Co-simulation port width
------------------------

*Run: a scratch deck of the control block in ngspice with ideal comparators, two lines.*

With one 76-bit output port on the co-simulation top, ngspice hung for good at the first line
end, and select bits above bit 31 were lost before it. ngspice's Icarus link keeps each port's
value in one 32-bit word. mrss_cosim now has an output port for the control lines, one for the
selects and one for each column's code, each 32 bits or fewer. Icarus also cannot be restarted
by a second transient in the same ngspice process, so the channel bench changes its trim code
with stop, alter and resume inside one transient.

Comparator hysteresis from latch kickback
-----------------------------------------

*Run: the offset bench at tt with nominal devices, swept each way.*

The first offset bench swept the pixel downward and found +2.6 mV at the pixel for the nominal
devices, while a sweep upward gave -1.4 mV. Each strobe kicks charge back onto the floating
latch-side plates of the output offset storage capacitors, which leaves about 1.7 mV of
hysteresis at X. A conversion always crosses with X rising, so the offset bench now sweeps in
that direction, and the hysteresis appears in conversion as a fixed delay that the endpoint
correction removes.

Output latch loaded one side of the comparator
----------------------------------------------

*Run: scratch copies of the offset bench with the latch inputs driven from ideal sources, nominal devices.*

With its inputs driven from ideal sources, the StrongARM latch decided at +15 mV, because the
SR output latch loaded its two regenerating nodes unequally, depending on its own state. The
decision then flipped back and forth over 2.7 mV of pixel input. Each regenerating node now
drives two minimum inverters of its own, and the output latch takes the buffered nodes. The
latch then decides at +0.56 mV, and the flips cover 0.8 mV. This adds 0.12 uA to the column.

Offset bench read a solver glitch
---------------------------------

*Run: scratch copies of the offset bench at tt, with a 1 ns and a 0.1 ns step.*

With a 1 ns step the solver sometimes threw the output latch into its other state for about
1.5 ns during a close decision, and the offset bench took the first rise of CMP as the
crossing. The figures from that bench (1.40 and 1.75 mV below) are not reliable. The bench now
reads each strobe 45 ns after it rises, where the control block samples it.

Residual offset over the limit
------------------------------

*Run: the offset bench, 30 samples at tt; attempt 2 figures are those of the CI run in the README.*

The offset bench (30 mismatch samples at tt) still misses the 1.0 mV limit after two attempts:

- Attempt 1 quadrupled the latch input pair (W=12 L=1) and doubled the cross-coupled devices.
  The bench of the time gave 1.75 mV sigma against 1.40 mV before, with a nominal offset moved
  from -1.4 to -3.45 mV, so the larger pair kicks back harder. The change was taken back. Both
  figures came from the bench that read solver glitches (note above).
- Attempt 2 is the equal buffers on the latch outputs (kept). With the bench that reads each
  strobe as the control block does, 28 samples cross between -4.9 and +1.7 mV (sigma 1.66 mV,
  mean -0.49 mV), and two samples never read crossed within +8 mV of the reset level.

The two samples past +8 mV point at the preamp. Its lvt pair has about 2.7 mV of offset sigma,
and with a gain near 15 a three-sigma pair drives the output past its linear range while the
offset is stored, which the plan had warned of for the standard device. The next attempt is a
larger pair, sized with the lvt mismatch constant, checked against the preamp's linear range
before the mismatch run. The row stays open.

Noise estimate over the limit
-----------------------------

*Run: the noise bench in the CI run in the README.*

The noise bench at 85 C gives 498 uV at tt, 460 uV at ss and 576 uV at ff_hot against 450 uV
(the full signoff run recorded in the README). At tt the parts are 327 uV at the decision,
323 uV sampled on X and 193 uV sampled across the storage capacitors. The sample on X is 1.4
times the kT/C of its 431 fF, which points at noise from outside the switch, most likely the
ramp buffers' bus noise through C_R. The contributions have not been broken down yet.
The first run read 231 mV because X and the
latch-side plates floated at the operating point of the conversion state and saturated the
preamp. A 1 TOhm path to VREF lost to junction leakage, so the bench now holds these nodes with
noiseless 1 GOhm resistors, well above their impedance in the band. No design attempt has been
made on this row yet.

Wrong segment beside a boundary with a three-sigma preamp offset
----------------------------------------------------------------

*Run: ``signoff sim`` of the boundary bench at tt on the single-stage comparator, with the
first line timing (a scratch copy of the bench), with a first draft of the changed timing, and
with the timing of doc/line_timing.rst.*

Twelve columns sit 3 LSB either side of each boundary with the preamp offset at plus and minus
three sigma (11.6 mV at X). With the first line timing, where the coarse strobes came 1.5
counts after each equalisation, 6 of the 12 decisions were wrong: every column with one sign of
offset picked the wrong segment. A first draft of the changed timing, with strobes at 23 and 29
and the pixel settling only half a count before the equalisation opened, also gave 6 wrong
decisions, with the other sign. The timing that the control block now runs (pixel settled 1.5
counts before the equalisation opens, strobes at 21 and 27, each 4.5 counts or more after its
equalisation) gave none.

Two-stage comparator
--------------------

*Run: block benches of the column during the redesign (scratch decks, history), then
``signoff sim`` of the comparator and offset benches at the four corners and tt.*

The single-stage preamp had a gain near 14 on triode loads and its output storage drove the
latch inputs directly. Its recovery from a full-scale line took about 8 counts at ss_cold, a
three-sigma pair offset drove it out of its linear range while the offset was stored, and each
strobe kicked about 1.7 mV at X back onto the floating storage plates. The comparator now has
two stages, each with its own output offset storage, so the latch never touches the first
storage:

- The first stage keeps the W=8 L=2 lvt pair on five series triode loads (L=5), deeper in
  triode. Its gain is about 6.4 and stays within 10% over six sigma of its pair offset. Its time
  constant is set by PMOS gate capacitance rather than a MIM, 0.72 to 0.96 count over the four
  corners.
- A second stage of gain about 3 feeds the latch through its own storage (C4, C5), clamped to
  VREF during auto-zero.
- The latch pair is W=4 L=2 and the cross-coupled devices are at L=0.5, which took the latch
  offset from about 6.6 to 3.6 mV sigma.

What was tried and dropped on the way:

- A second stage with no storage of its own left 1.34 mV offset sigma over 30 samples, because
  its offset divided by the first stage's gain was too large, and the latch threshold moved
  with the second stage's output impedance during regeneration.
- Replica-biased triode loads as they were spread the time constant from 0.67 to 1.29 count
  over the corners, loads with their gates at VDD from 0.68 to 1.49, and L=6 loads expanded the
  gain up to five times at 16 mV of input. Diode loads stay linear over only about 9 mV.
- A 16 um2 second-stage pair with 14 x 14 um storage made the first stage's time constant 1.25
  counts, six tail units raised the noise estimate to 474 uV, and a W=8 L=2 latch pair took the
  column to 3.13 uA.

The offset bench now gives 0.49 mV sigma over 30 samples at tt with every sample crossing, the
column draws 2.72 uA at tt, and the comparator bench finds the preamp within 1.2 uV of its
settled state at X when the storage opens after a full-scale line, at every corner.

Latch decisions missed by a 1 ns time step
------------------------------------------

*Run: the comparator block bench at ff_hot at 1 ns and 0.2 ns steps, and the boundary bench at
ss_cold at 1 ns and 0.25 ns steps.*

The latch regenerates in well under a nanosecond at ff_hot, and with a 1 ns step the solver
stepped over its decision, which showed as about 9 mV of false latch hysteresis. At ss_cold
the boundary bench read three outputs between the rails at 1 ns. The comparator bench runs at
0.25 ns and the boundary bench at 0.5 ns. The offset bench stays at 1 ns, where at tt the
latch gives the same result at both steps.

Noise estimate counted the sample on X whole
--------------------------------------------

*Run: ``signoff sim`` of the noise bench at the four corners, 85 C.*

The noise bench now measures, with a transient, the share of a charge step on X just after the
input switch opens that survives to the latch inputs, and counts only that share of the noise
sampled on X. The share is 0.12 to 0.28 over the corners, not the few percent that four time
constants of storage would suggest. We have not found why yet (the single-stage comparator gave
0.28 at tt too). The estimate also counts each stage's storage sample with its
own gain. The input-referred estimate is 391 to 449 uV against 450 uV, with the first stage's
input pair the largest part of the decision noise (147 and 134 uV at tt) and the string's sink
device next (99 uV).

Channel bench time
------------------

*Run: scratch copies of the channel bench at tt, 8 us of the trim line, and ``signoff sim`` of
the whole bench at tt.*

Three quarters of the channel transient is device evaluation. A count without a strobe costs
31 time points and a count with one 67 to 73, from the strobe edges and the latch deciding and
resetting. One judged line after the trim line, bridge and co-simulation delays of a flop and a
gate instead of the 1 ns defaults, and a 50 ns step limit took the bench from 45 to 15 minutes
at tt on the single-stage comparator, with the same codes. Trapezoidal integration was faster
but tripped three columns about 50 counts early, and bypass moved RAMP0's start by 2 mV and
the trim code from 121 to 109, so both were dropped. The two-stage comparator adds six devices a
column, and the bench now takes 29 to 36 minutes a corner in the CI run in the README, against 15
planned.

Codes at the slow corners
-------------------------

*Run: ``signoff sim`` of the channel bench at the four corners on the two-stage comparator and
the line timing of doc/line_timing.rst, the same cells as the CI run in the README.*

With the new timing and the two-stage comparator the channel reads 0.26 LSB at tt and 1.35 LSB
at ff_hot, but 2.30 LSB at ss_cold and 2.26 LSB at ss_hot, against 7.40 and 5.29 before. Two
things remain:

- At ss_cold the level at 511.25, 0.75 LSB below the boundary between RAMP1 and RAMP2, took
  segment 2 at the first coarse strobe and read 512. The boundary bench shows the same corner
  failing with a three-sigma offset, so the coarse decision at low temperature carries more
  residue than the fine decisions that it must agree with.
- At ss_hot the lag from bus crossing to decision is 2.76 and 3.07 counts for the levels at 3.5
  and 991.5 but 1.61 and 1.48 for those at 259.5 and 512.75. The endpoint line through the two
  outer levels then tilts the middle ones by up to 2.3 LSB.

The causes were found afterwards in the latch and in the mux, and the two notes that follow give
them.

Latch too slow to decide at ss_cold
-----------------------------------

*Run: ``signoff sim`` of the boundary and channel benches at the four corners on the schematic,
before and after the change.*

The coarse decisions at ss_cold were lost in the latch, not in the preamp. The latch input pair
(pfet_01v8 W=4 L=2) has its gates near VREF, and at 1.62 V and -20 C it carried 0.65 uA against
7.8 uA at tt. After each strobe its drains came back from below ground, so an input of 10 to
30 mV had not resolved 45 ns later, when the control block samples the decision. The boundary
bench read mid-supply or the previous state in four of twelve columns. The second stage was not
equalised either, and it carried up to 220 mV from the coarse overdrive into the first counts of
the fine sweep.

The latch input pair is now W=8 L=1 (the same gate area, so the same 2 mV sigma) and its tail
W=1 L=0.5, and MS8 shorts the second stage's outputs together with the first stage's whenever
EQ is asserted. A 10 mV input resolves in about 25 ns at ss_cold, and the boundary bench reads
no wrong decision at any corner. This is the third attempt on the codes row, after the line
timing and the two-stage comparator.

Ramp mux too slow at ss_cold
----------------------------

*Run: ``signoff sim`` of the channel bench at ss_cold with the faster latch, and a scratch copy
with the mux devices changed.*

With the latch fixed, the channel still read 2.30 LSB at ss_cold. The level at 511.25 sits 1.27
LSB above RAMP2's held start there. The mux passes 0.9 V from a 1.62 V supply at -20 C, where
both devices of a W=1 L=0.15 transmission gate are barely on, and its on-resistance times C_R
was about one count (0.03 count at tt). After the switch from RAMP3 at count 27.5, X came back
from about 124 mV so slowly that it was still above its threshold when RAMP2 swept through, and
the first fine strobe read crossed. Standard devices would need W=8 to reach 0.14 count. The
scratch copy with lvt devices of W=2 read 0.80 LSB there. The mux as built and drawn uses
nfet_01v8_lvt W=1 L=0.15 and pfet_01v8_lvt W=1 L=0.35, and with it the channel bench reads 0.80
LSB at ss_cold in the CI run of 1372d3c.

Lag from bus crossing to strobe includes the strobe rounding
------------------------------------------------------------

*Run: the channel bench at the four corners on the schematic.*

The channel bench prints each column's lag from the moment its bus crosses the pixel level to the
first strobe that saw it. That figure contains the rounding to the next whole count, so levels at
.25, .5 and .75 of a count spread by about 0.75 count whatever the comparator does, and
lag_spread_counts cannot come within 0.3 count of D. The continuous delay from X to the latch,
read on ideal buses in a scratch deck, is 1.1 to 1.6 counts and agrees across levels within
about 0.16 count. The channel's own figures are the codes, which the codes row judges.

Channel bench still 26 to 36 minutes a corner
---------------------------------------------

*Run: scratch copies of the channel bench at tt and ss_hot on the schematic, one core each.*

The third attempt at the bench's time made the control block its own clock and reset inside the
co-simulation, so that no analog clock edge needs time points, with a 25 ns co-simulation delay
and a 20 ns step limit, and set each output latch at the start. It cut tt from 34.6 to 26.4
minutes (41114 to 23692 accepted points) with the same codes, but changed three codes at ss_hot,
and it samples each decision 25 ns after its strobe where the control block samples at 50 ns.
We did not take it. The KLU solver failed at the operating point, one inverter a control driver
bought nothing, and chgtol=1e-13 moved control edges by 0.8 ns and decisions by a count. About
55% of the time is device evaluation and 30% the sparse solver, and a count with a strobe still
costs about 45 points, most of them recovering after each bridge edge. Only the output latches'
start state was kept. The bench stays at about 30 minutes a corner, and CI over its 30 minutes.

Drawn latch offset by its own clock coupling
--------------------------------------------

*Run: ``signoff sim`` of the offset bench at tt, 30 samples, on the extracted column of the first
drawing and of the mirrored one, and scratch copies of the deck with mismatch off.*

The first drawing of the column read a mean offset of +2.40 mV at the pixel against about zero on
the schematic (sigma 0.73 mV against 0.49). Removing couplings one group at a time in a copy of
the extracted netlist showed it came from the latch's own regenerating nodes: s_x coupled 2.24 fF
to clk_b and s_r 0.78 fF, so each strobe pushed more charge into one side and moved the latch's
decision point by about 13 mV at its inputs, which the output offset storage cannot cancel. The
latch is now drawn as a mirror image, with clk_b spanning both halves equally (0.92 fF to each
side), p_x and p_r on one shared track, and s_x and s_r between grounded metal3 shields. The mean
fell to +0.08 mV and the sigma to 0.51 mV. The couplings of the storage nodes to eq_on and az_on
were left, because those lines settle before any decision.

Codes at ss_hot on the extracted column
---------------------------------------

*Run: ``signoff sim`` of the channel bench at ss_cold and ss_hot on the extracted column, against
the same bench on the schematic with the faster latch and second-stage equalising.*

On the extracted column the channel reads 0.81 LSB at ss_cold but 2.26 LSB at ss_hot (codes 5,
261, 511, 514, 994), where the schematic read 1.24 (4, 261, 511, 514, 993). The lag from bus
crossing to decision is 2.45 to 3.04 counts at ss_hot, about 0.5 to 1 count more than the head
start of 2 counts, so a level in the top part of a segment is never seen before the sweep ends.
The level at 511.25, 0.75 LSB below the RAMP1/RAMP2 boundary, correctly took segment 1 and then
read its end code, 511, while the endpoint line through the outer levels expects 513.3. The
drawn wiring adds about 27 fF to each first-stage output, on top of the MOS capacitors that set
the stage's time constant, and the first stage is slowest at ss_hot. The comparator bench at
ss_hot (``signoff sim signoff/oloramp.toml comparator --corner ss_hot``, with and without
``--schematic``) reads a first-stage lag of 1.69 counts on the extracted column against 0.94 on
the schematic, and a lag to the latch inputs of 2.87 against 2.07 counts. This is the third recorded
attempt on the codes row (after the line timing and the two-stage comparator), so the row stays
pending with its best figure. The next step is to take the wiring out of the MOS capacitors, so
that the drawn first stage has the schematic's time constant.

Column current on the extracted column
--------------------------------------

*Run: the same two channel runs, and the CI run in the README at tt.*

The extracted column draws 3.02 uA at ss_cold and 3.24 uA at ss_hot, against 2.21 and 2.37 uA on
the schematic. The difference, about 0.85 uA at 1.62 V in both, is dynamic: the latch clock
(clk_b, 14.7 fF of wiring), the regenerating nodes (13 fF each) and the latch's other internal
nodes add about 50 fF that is charged every count at 10 MHz. In the CI run in the README the
extracted column draws 3.77 uA at tt, against 2.79 uA on the schematic, so the row (3 uA at tt)
is missed on the drawn column. The budget gave the latch and its clock 0.5
uA, without wiring. The faster latch had already raised the schematic's current at tt from 2.67
to 2.79 uA.

Codes at ss_hot repaired on the extracted column
------------------------------------------------

*Run: the comparator bench at ss_hot and ss_cold on scratch copies of the extracted netlist with
devices resized; then, on the redrawn column, ``signoff sim signoff/oloramp.toml`` of the
channel, comparator, offset and noise benches at their corners, and the CI run in the README.*

The MOS capacitors MCX and MCR are now W=0.8 L=1, about 7 fF each in inversion against 34 fF
before, so that with its drawn wiring each first-stage output carries about what the schematic
did. Alone that took the first-stage lag at ss_hot only from 1.69 to 1.47 counts in a scratch
copy, because the larger load on each output is the second stage's input reached through C1.
The latch input pair at half its area (next note) loads the second stage's outputs less through
C4 and C5. On the redrawn column the comparator bench reads a first-stage lag of 1.38 counts and
a lag to the latch inputs of 2.34 counts at ss_hot (1.69 and 2.87 before), and the channel reads
1.73, 1.32, 1.74 and 1.86 LSB at tt, ss_cold, ss_hot and ff_hot (codes at ss_hot 5, 261, 511,
513, 993), so the codes row is met at every corner. The noise estimate at 85 C rose to 388, 366,
366 and 426 uV (367, 348, 348 and 401 before), inside its 450 uV row. Shrinking the second
stage's input pair as well would have cut the lag further, but took the noise to 450 uV at
ff_hot in a scratch copy.

Latch sized down for the column current
---------------------------------------

*Run: a scratch deck of one extracted column with held inputs and a strobe every count (mean
supply current over 20 counts, with and without strobes); ``signoff sim`` of the offset bench at
tt (30 samples) and of the comparator bench at the four corners, on the extracted column.*

The scratch deck splits the extracted column's 4.36 uA at tt into 1.89 uA of bias, the same with
no strobe, and 2.47 uA that the strobe costs, against 1.36 uA on the schematic. Taking the wiring
capacitance off one group of nets at a time moved the total by 0.44 uA (clk_b), 0.39 uA (the
regenerating nodes s_x and s_r), 0.33 uA (p_x, p_r and the latch tail node) and 0.31 uA (the
output buffers and the output latch). On the schematic, the latch input pair's gate charge,
refilled at every strobe, was the largest single part: W=2 L=0.5 in place of W=8 L=1 took the
schematic from 3.25 to 2.77 uA in the same deck. Drawn that way, with the cross-coupled pairs
halved in width, the extracted column read 3.67 uA in the deck, but the offset bench read 1.92 mV
sigma (30 samples, -3.01 to +4.31 mV) against the 1.0 mV row: the latch's own offset reaches the
pixel divided only by the gain of the two stages (about 5.9 from the pixel, tt at 85 C), and at
a quarter of the area
it dominates. The column now keeps the cross-coupled pairs as they were and takes the latch input
pair at W=4 L=1, half its area: 0.78 mV sigma (30 samples, every one crossing, -1.76 to +1.56
mV), and 4.06 uA in the deck, 0.30 uA less than before. The channel bench reads 3.57 uA at tt
(3.77 before), 2.91 at ss_cold, 3.08 at ss_hot and 4.48 at ff_hot, not enough for the 3 uA row
at tt. On the redrawn column, taking the wiring capacitance off every latch, clock and output
buffer net in the deck leaves 2.94 uA, against 4.06 uA with it (clk_b alone 0.45 uA, the
regenerating nodes 0.44 uA, p_x, p_r and the latch tail node 0.30 uA, the buffers and the output
latch 0.32 uA), so the drawn latch's wiring is now the largest part left. The clock track spans
the whole 29 um of the latch only to stay symmetric about the clock inverter at one end; a latch
drawn narrower, with its clock inverter on the centre line, is the next step, and the bias
branches of each column (0.27 uA) the one after. Trimming the clock track's mirror half took
0.09 uA off in the deck but left p_x 0.42 fF more clock coupling than p_r, and was not taken. A
change that shares the bias across a bank of columns and narrows the latch is written up in
``doc/column_current.rst`` and was reviewed (``doc/design_review.rst``, rows 25 to 34): the shared
lines recover from the columns' kicks too slowly unless their driver costs the whole saving, so
it is not built. Three attempts on the column_current row are recorded here: the latch input
pair at a quarter of its area (offset broken, not taken), at half its area (kept; 3.57 uA at
tt, the best figure), and the bias shared across a bank with a narrower latch (written up and
reviewed, not built). With no wiring at all on the latch nets the deck's 2.94 uA would be about
2.7 uA in the channel, so only a latch drawn with far less wiring than now, or with less
clocked charge, could reach 3 uA at tt; the row stays printed as unmet.

Channel bench time, fourth attempt
----------------------------------

*Run: scratch copies of the channel bench at tt, the first 8.4 us of the trim line on the
extracted column, one core each; then ``signoff sim signoff/oloramp.toml channel`` at the four
corners side by side on a loaded machine.*

In the 8.4 us window, the KLU solver took the analysis from 354 to 267 s with the same 24,000
iterations (the solve from 123 to 67 s); device evaluation is the rest. A relative tolerance of
2e-3 took 7% off and was not taken; a step limit of 100 ns in place of 50 ns gave the same
time points, since the clock's edges break every 50 ns; trtol has no effect, since xtrtol sets it where XSPICE
devices are present; bridges with 1 ns edges took more rejected steps and longer; and a clock
with smooth edges and no breakpoints (a hyperbolic tangent of a sine, through the same 200 Ohm)
had not finished in twice the time. The channel now takes 1770 to 1885 s of analysis a corner
with KLU on the loaded machine, and 1676 to 1813 s in the CI run in the README, against about
50 minutes before. ngspice 45 runs no .noise with KLU ("Noise
simulation is not (yet) supported"), so the option sits in the transient decks that profit from
it (channel, offset, boundary), not in the configuration. The offset bench now ends its
transient at the first strobe that reads crossed, which gave the same offsets on three samples
in about 40% less time. The two configurations now run side by side in ``make signoff``, so that
the column's own offset samples take the cores that the channel's four corners leave. The CI run
in the README took 1863 s with both at the same priority, and a second CI run, of 3124465, 1850 s
with the column's at a lower one (172 core-minutes), so the priority was dropped again: the
channel's slowest corner, ss_cold, alone takes 1808 to 1813 s of analysis, and CI stays about a
minute over its 30 minutes.

Offset bench stopped before its first fine strobe
-------------------------------------------------

*Run: ``signoff sim signoff/oloramp.toml offset`` at tt, 30 samples, extracted column, with the
first form of the early stop.*

The first form armed the stop on the output's rise from the start of the transient. In 7 of 30
samples the output sat above the threshold at the first time points, so the transient stopped
with a single point, ``time`` was a scalar, and ngspice printed an error that voids the run,
although each of those samples then went on to the right value. The stop on the output is now
armed only at the first fine strobe, after a stop on time there; three samples rerun with it
gave the same offsets and no error, and so did the 30 samples of each configuration in the CI
run in the README.

First-stage MOS capacitors at L=0.8 failed DRC
----------------------------------------------

*Run: ``make layout`` and ``signoff run signoff/column.toml --only drc,lvs``.*

Drawn at W=1 L=0.8, each MOS capacitor's source and drain tie-downs left a metal1 gap under the
0.14 um spacing and a hole under the minimum enclosed area (m1.2, m1.7), because the drawing
helpers give a solid tie only to devices of L=1 and more. The capacitors are W=0.8 L=1 instead,
the same gate area, and moved down 0.6 um so that their guard bars stay where they were; DRC and
LVS pass.

Boundary steps over mismatch: the middle buffer counted twice
-------------------------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml model --corner tt --samples 3`` (schematic generator,
extracted column), and a 40-seed operating point of the generator in hold at tt (scratch deck,
kit's mismatch on, seeds 1 to 40).*

The first model runs read boundary steps of 5.03, 0.67 and 3.22 LSB on three samples at tt,
against 2.5 LSB. The span was trimmed to the held step from RAMP0 to RAMP1, so the boundary at
256 carried only the trim's quantisation, while the boundary at 512 carried (b2 - b1) - (b1 - b0)
of the buffers' offsets bk, the middle buffer twice. The 40 seeds gave buffer offsets of 0.86,
0.83, 0.47 and 0.66 mV sigma (buffer 0 to 3) against the plan's 0.35 mV, and a largest step of
5.1 mV. A delvto sensitivity run at tt puts most of it in the loads: in ramp_buffer_p the nfet
loads (W=24 L=3, weak inversion) give 0.45 mV a device and the lvt pair 0.31 mV, in
ramp_buffer_n the lvt loads 0.35 mV and the pair 0.19 mV.

- The trim now matches the span to the middle of the largest and smallest held step, in the trim
  bench, the channel bench's trim line and the model. The three boundaries then share the
  errors, and the same 40 seeds give a largest step of 2.57 mV (median of the samples' largest
  0.80 mV) against 5.1 mV. The
  change was reviewed before it was built (``doc/design_review.rst``, rows 40 to 43).
- Resizing the buffers for 0.35 mV was tried twice and not taken. Loads of lower gm/Id and
  larger area (ramp_buffer_p: lvt pair W=640 L=4, nfet_01v8_lvt loads W=40 L=20; ramp_buffer_n:
  pair W=160 L=6, loads W=100 L=10; larger Miller capacitors) gave 0.21 to 0.37 mV at tt, but
  put the mirror pole near 1.5 MHz, below the buffers' unity-gain frequency, and the slower
  buffers on TAP0 and TAP3 took the held integrator loop's phase margin at ff_hot from 60.7 to
  42.4 degrees. The NMOS buffers alone resized gave 0.17 and 0.25 mV but 51.9 degrees there,
  three times the bus settling error after a column switch, and about 0.5 mV more systematic
  step across the PMOS-to-NMOS boundary. Both need the integrator's compensation to stop relying
  on the buffers' bootstrapping of TAP0 and TAP3, a lower tap impedance, or another buffer
  circuit (degenerated loads, offset trim or auto-zero).
- The same runs found the drawn ramp_buffer_p's tail device out of saturation by 22 mV at 0.902 V
  in at ss_cold, and its pair with 30 mV of headroom at 0.40 V in at ff_hot (loop gain 53 dB
  there against 72 dB at tt). Neither is repaired yet.

The row ``boundary_dnl`` stays on ``signoff/pending`` with these three attempts.

Channel trim target lowered by the first count of the ramp
----------------------------------------------------------

*Runs: the agreement bench's one-line deck of the channel at code 122 and tt with the buses
written out, and the model's generator run at tt (schematic generator).*

The channel bench's trim line took its step as RAMP1 held minus RAMP0 one count after RUN rose,
which is RAMP0's start of the span, not its held start. RAMP0 has risen 0.77 mV by then, so the
target was 0.3% low and the channel picked code 120 at tt where the trim bench and the model's
generator run picked 122; at the same code the channel's span and the generator run's agree
within 0.03 LSB. The trim line now reads all four buses in hold one count before RUN rises, as
the trim bench does.

Channel bench time: a looser charge tolerance moves the codes
-------------------------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml channel`` at the four corners (extracted column,
schematic generator), with and without ``.option chgtol=1e-13`` in the deck, and a 7 us scratch
copy of the tt deck with the solver's counts printed every few counts.*

In the fine window each count takes about 80 time points, four Newton iterations each, and one
point in seven is rejected: the clock's edges, the strobe through its drivers and the five
latches' regeneration force steps under 0.1 ns. Raising the step control's charge tolerance
from 1e-14 to 1e-13 C took the analysis from 1248 to 1314 s a corner down to 869 to 911 s, with
a fifth of the rejected points, and a relative tolerance of 2e-3 took another tenth. But the
codes moved: at ss_hot the level at 991.5 read 991 against 993, at tt the codes went from 4, 260,
510, 511, 990 to 4, 259, 511, 511, 991, and only ss_cold read the same. The option is not taken.
That the codes move by up to 2 LSB with the step control also means that the channel's codes
carry a numerical uncertainty of that order at the default tolerances, a large part of the codes
row's 2 LSB. A run at a tighter tolerance would tell which side is right; it has not been made.
Listing the agreement and the flow right after the channel in the configuration did not start
them earlier: in the CI run of 1372d3c signoff started every command bench about 19 minutes in,
after the decks' runs, and those two ended the run at 2091 s.

Trim range used up over mismatch at ss_cold
-------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml model`` at the four corners with 20 samples each
(schematic generator, extracted column), before and after the change.*

At ss_cold six of the 20 samples picked trim code 255, the top of the DAC, and still had a span
error of up to 15.8 LSB, so their boundary steps reached 17.6 LSB; at ff_hot one sample picked
code 0. The nominal codes already sit near the ends (221 at ss_cold, 39 at ff_hot in the channel
bench), and over the tt samples the code spread with 32 codes sigma, 4.8% of the slope. Most of
that came from the single sink unit of the DAC's 1:40 output mirror (M20, W=1 L=4), which
carries 0.156 uA in weak inversion, so its 1.7 mV of threshold sigma moved the ramp current by
about 4.6%. Its units (M19 and M20) are W=2 L=16, eight times the area at a lower gm/Id. The tt
samples then spread with 20.5 codes sigma, no ss_cold sample reached code 255 (147 to 253) and
the worst ss_cold step fell to 2.44 LSB; at ff_hot one sample still picked code 0 (0 to 63) and
the worst step was 3.38 LSB. Stability, start-up and the trim row were rerun at the four corners
with the same figures as before. The rest of the slope's spread, about 3.2%, is not analysed
yet; the string's reference amplifier and the DAC's own mirrors are the next places to look, and
a trim range that covers the corners and three sigma of the samples is needed in any case.

Control block power over its aim
--------------------------------

*Run: ``flow/run.sh`` on a copy of the tree (the stock flow on sky130_fd_sc_hd for a bank of 32
columns, power at the typical Liberty corner with one line of the logic bench's activity).*

With one shared Gray count and the crossing count and code loaded under clock gates once a
line, the bank draws 92.0 uW, 2.88 uW a column, against an aim of 1 uW (the previous block clocked
about 26 flip-flops a column every count, about 12 uW). The clock tree's buffers take 32 uW,
the other combinational logic 17 uW, the decision sample flops 11.6 uW, the columns' clock gates
8.4 uW and the count register 6.1 uW. The flow's clock latency balancing first put a chain of
16x delay buffers ahead of the ungated sinks, which drew 63 of 227 uW, so it is switched off.
The next steps are smaller tree buffers or fewer levels, column gates clocked from the window's
gate, a leaner count decode, and a hold false path, if one can be shown, in place of the 513 hold
buffers that the flow puts on the count bus ahead of the gated code registers. A 16-column bank
took 6 minutes on two cores against 15, and read 3.83 uW a column, so the 32-column bank is kept
as the nearer figure for an array.

First codes of each segment nearly missing in the model
-------------------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml model`` at tt on nominal devices, and the CI run of
1372d3c; transfer drawn by ``doc/plot_transfer.py``.*

The model's transfer at tt on nominal devices has the last code of each segment wide and the
first of the next narrow: DNL +1.00 and -0.88 LSB at codes 255 and 256, +1.12 and -0.75 at 511
and 512, +0.75 and -0.63 at 767 and 768 (model run of the row boundary_steps_nominal in the CI
run of 1372d3c, drawn in the datasheet). The comparator's delay (1.35 to 1.43 counts) and the
buses' lag (0.1 to 0.5 count) add up to about the head start of 2 counts, so the strobe at the
first count of a segment already sees the bus at its held start, and the first code of every
segment is as wide as the head start less that lag. A head start of one count more than the
whole lag would make the first and last codes one LSB wide. The boundary steps of the row
boundary_dnl compare codes 8 either side of each boundary net of the code widths, so they do not
show it; the datasheet's DNL plot does. It is not repaired yet.

Held step across the buffer boundary at ff_hot
----------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml buffer_offset`` and ``stability`` at the four corners
(schematic, nominal devices), and ``signoff sim signoff/oloramp.toml model`` at the four corners
with 20 samples each, before and after the change.*

At ff_hot the held step from RAMP1 to RAMP2, across the PMOS-to-NMOS buffer boundary, was 0.96
mV larger than the step below it (channel bench, CI run of 561a771), against 0.15 mV in the
boundary budget. The operating-point bench buffer_offset puts it at 0.92 mV (0.23 at tt, 0.00 at
ss_cold, 0.14 at ss_hot) and shows two causes. The NMOS-input buffer's second stage
(pfet_01v8_lvt, L=0.5) needed 47 mV less gate drive than its L=3 loads at ff_hot (9 mV at
ss_cold), and a first stage with a gain near 100 turned that into 0.51 mV. The TAP0 buffer's
PMOS pair sat only 0.14 V from triode over its regular-Vt loads at ff_hot, which cut its
first-stage gain to 8 and turned a 3.7 mV drain imbalance into 0.44 mV.

We gave the PMOS-input buffer nfet_01v8_lvt loads at W=48 L=6 (nf=8), which leave its pair about
0.3 V, made both second stages lvt devices at L=1, so that their gate voltages track the loads
over corners, and tuned the nulling resistors and Miller capacitors again. The extra step fell
to 0.04, 0.06, 0.02 and 0.12 mV at tt, ss_cold, ss_hot and ff_hot, with buffer phase margins of
at least 60.5 degrees and the held integrator loop at 58.6 degrees at ff_hot. But the model's
boundary steps over mismatch got worse: 11 of 80 samples over 2.5 LSB (worst 3.11 LSB at
ff_hot), against 3 of 80 before, and the top five samples of every corner rose by 0.3 to 0.5
LSB. A hand estimate from the kit's mismatch constants had put the PMOS-input buffer's random
offset lower, but counted the loads' whole area, and the lvt loads' larger constant (5.46 against
3.36 mV um) leaves them worse per finger. The change is not taken, and the buffers stay as they
were. The buffer_offset bench stays in the configuration with no row (``signoff sim`` runs it at any
corner; CI does not), and the boundary budget carries the measured 0.92 mV at ff_hot in place of 0.15 mV. A
fix has to lower the systematic step without raising the loads' mismatch, for example regular-Vt
loads at a larger area with the TAP0 pair's headroom found elsewhere.

Coarse and fine thresholds of one column apart
----------------------------------------------

*Runs: scratch decks of two extracted columns (the netlist of the CI run of 1372d3c) on held
buses, pixels at 511.25 and 512.75 LSB, the line timing's AZ, AZO and EQ, strobes every count
from 21; the threshold at a strobe is X less the latch inputs' difference over the gain from X
to them (12.9 at tt), referred to the pixel. Preamp pair at plus and minus three sigma (11.55 mV)
where stated. Then the boundary bench, as below.*

A column's coarse decision must flip at the level where its fine strobes flip. On the drawn
column it does not, for two reasons.

- The first strobe after a quiet spell decides at a different level from the strobes of a
  sweep. Each strobe kicks charge onto the floating latch-side plates of the second output
  storage, and a run of strobes in one direction shifts the decision level until it settles
  after about five strobes. At tt on nominal devices the first coarse strobe decides 0.155 mV (at
  X) below the settled fine strobes, 0.35 LSB at the pixel. With strobes at counts 21 and 45 only,
  the two agree within 0.01 mV, so this part is the strobe history, not the equalisation.
- EQ shorts the outputs of both stages, and each then regains the offset that its storage
  holds through two poles. At ss_hot with the pair at plus and minus three sigma the threshold
  sits 0.38 and 0.46 LSB from the settled one at the first coarse strobe (4.5 counts after a
  4-count EQ), 0.12 and 0.78 LSB at the second (5 counts after a half-count EQ) and 0.71 and 1.99
  LSB at the first fine strobe (4 counts after a half-count EQ). It falls to 0.83 LSB one count
  later and 0.31 LSB two counts later. At tt the first fine strobe is off by 0.26 and 0.61 LSB.

Tries, each in a scratch copy of the extracted netlist at ss_hot with the pair at both signs:

1. Only the second stage equalised (the first-stage EQ switch removed). The first stage then
   carries the pixel step's overdrive into the first coarse strobe, 1.28 and 4.83 LSB off. Not
   taken.
2. Only the first stage equalised. Within 0.1 LSB of the drawn column at every strobe, so the
   first stage's stored offset is what EQ throws away. Not taken.
3. Output storage capacitors at 5 by 5 um (50 fF, from 200 fF). The first coarse strobe is 0.63
   and 0.20 LSB off and the first fine strobe 0.76 and 1.18 LSB, and by kT/C arithmetic the smaller
   capacitors would add about 180 uV at the pixel, which would take the noise estimate at ff_hot
   near 460 uV (not run). At 7 by 7 um the first
   coarse strobe was about 1.2 LSB off. Not taken, and the layout's wiring to those capacitors
   would have to be drawn again.

4. A study on the schematic (``signoff sim ... boundary --schematic`` and ``noise``, ``offset``
   at 10 samples, scratch decks) of a switch that isolates the first stage's gate from the
   summing node while the mux and the pixel move. The schematic column already meets both rows
   at ss_hot (0.18 and 0.19 LSB, against 0.68 and 1.65 LSB on the extracted column), so the study
   shows only what helps. The best variant (gate isolated on counts 0 to 4.5 and 13.5 to 17, EQ
   at the start of auto-zero cut to counts 0 to 1 and none at the settle mux, AZO at 13, RAMP2 at
   14, the pixel stepping 14.5 to 16.5) read 0.12 and 0.29 LSB at ss_hot and 0.20 and 0.08 LSB
   at tt, narrowed the spread of the fine thresholds between the two offset signs from 3.07 to
   0.83 LSB at ss_hot (about 4.1 auto-zero time constants, not five), and the offset from 0.56 to
   0.38 mV (10 samples). The noise estimate rose by 18 uV at ss_hot, most of it, we believe, from
   the bench reading X behind the new switch. It needs a new control line from the control block,
   a new column port, the column drawn again, and the model and benches moved to the new timing,
   so it is not built yet. A variant with AZO inside the isolation reached five time constants
   but stored the switch's kT/C on the small gate node (1.69 mV offset at ss_hot), and was
   rejected. None of the variants moved the 0.2 LSB that the strobe history leaves at tt.

The line timing has no counts to spare for this. Every coarse strobe and the first fine strobe
would need at least six counts after their equalisation at ss_hot, which with the pixel step and
the 288-count line leaves the first fine strobe about 4.5 counts too late. The rows
coarse_fine_gap and first_code_error stay pending. The next step is in the comparator: an input
switch that holds the first stage's gate while the mux and the pixel move, so that the first
coarse comparison needs no equalisation, and a latch whose kickback does not depend on its
history (for example its input pair isolated from the regenerating nodes while they switch).

Auto-zero settles too slowly at the slow corners
------------------------------------------------

*Runs: the same scratch decks at ss_hot, and ``make offset-corners`` (``doc/crossings.rst``).*

While AZO is closed, the first stage drives the 200 fF output storage capacitors directly. At
ss_hot with the pair at plus three sigma its output moved from 46 mV at count 7.9 to 60 mV at
AZO (count 12), and settles at 69.5 mV in conversion, so its auto-zero time constant is about
3.2 to 3.6 counts and the 7.5 counts from the release of EQ leave about 7% of its offset
unstored. The fine thresholds of the two signs sit +1.38 and -2.13 LSB from nominal, and the
offset bench reads 1.000 mV sigma at ss_hot and at least 1.142 mV at ss_cold against 1.0 mV (30
samples each, one ss_cold sample beyond the -5.0 mV start of the sweep). Five time constants would need AZO at about count 21, which the line has no room for.

- EQ released at 1.5 instead of 4.5, so that the stage has 10.5 counts to settle, with the pixel
  returning to reset from 0.4 V over counts 1 to 3.5: the pixel's return reaches the stage
  through the input switch's resistance, and the thresholds moved to +2.66 and +1.33 LSB. Not
  taken.
- Output storage capacitors at 5 by 5 um: the two signs then sit at -0.44 and -0.42 LSB, so the
  stage settles fully, but the noise and the first codes suffer as above. Not taken.

The row stays met at tt (0.774 mV in CI). A faster auto-zero needs a lighter load on the first
stage while AZO is closed, and is part of the comparator change above.

Channel bench time: the trim line's unread strobes
--------------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml channel`` at tt and ss_cold before and after, and scratch
copies of the deck over a window of 12 fine counts with the solver's statistics.*

The channel bench at tt took 1319 s of analysis with 208,000 Newton iterations for 43,617
accepted and 7,362 rejected time points. The 512 fine counts of the two lines hold about 95% of
the points, about 81 accepted, 16 rejected and 424 iterations a count. Holding the strobe off at
the columns' driver input in the scratch window took the points from 976 to 495, the rejected
points from 192 to 3 and the iterations from 5,085 to 1,283: the strobe driver and the five
latches' regeneration and reset take about half the points, nearly all the rejections and
three quarters of the iterations. The rejections are truncation-error rejections (a larger
iteration limit left the statistics unchanged). Slower bridge edges (2 ns) made it worse, since
the kit's inverters sharpen the edge again, and a digital clock source saved only 6%.

The trim line reads only the ramp, so its 256 fine strobes were paid for and never read. The
deck now gates the strobe line off from count 30 of the trim line to count 10 of the judged
line, so the coarse strobes of both lines still run and every column selects the same buses. At
tt the analysis took 848 s with 132,299 iterations, 31,231 accepted and 3,880 rejected points,
with the same five codes and trim code, the buses within 0.002 LSB and the lags within 0.006
count; at ss_cold the codes and trim code are unchanged too. The gate stays open where the
agreement bench reuses the circuit. The rest is the latch events of the judged line, which no
bench-level change found here cuts without touching the design or the tolerances.

Clock inverter at the latch's end and a second output buffer on each side
-------------------------------------------------------------------------

*Runs: a scratch deck of one extracted column with held inputs and a strobe every count, before
and after; ``signoff sim signoff/oloramp.toml offset`` (30 samples) and ``channel`` at tt and
``comparator`` at ss_cold and ss_hot after; ``signoff run signoff/column.toml`` after (SIGNOFF
PASS).*

Much of the latch's strobe charge went into wiring that was there only for symmetry. clk_b ran
the latch's full 29 um from a clock inverter at one end, and each regenerating node drove a
second inverter whose output crossed the column to a NOR output latch. The clock inverter now
sits on the centre line, so clk_b spans only the tail device and the reset devices (wiring 14.7
to 11.0 fF, coupling 0.96 and 0.97 fF to s_x and s_r, 1.08 fF to each p node), and the output
latch is a NAND latch fed by the first inverters, which keeps the regenerating nodes equally
loaded. The scratch deck fell from 3.79 to 3.52 uA and the channel from 3.57 to 3.30 uA at tt
(every column within 0.004 uA), with codes 4, 260, 511, 511, 990 (max_error_lsb 1.21) and an
offset sigma of 0.73 mV. The latch still decides about 9 ns after the strobe at ss_cold. The
column still misses 3 uA. Taking the wiring off one group at a time in the scratch deck, the
regenerating nodes' tracks cost about 0.40 uA, clk_b 0.35, p_x, p_r and the latch tail 0.23 and
the inverters, the output latch and CMP 0.17 (the groups overlap).

Latch core drawn around the centre line
---------------------------------------

*Runs: a scratch deck of one extracted column with held inputs and a strobe every count, with a
probe on MT and the reset devices; on the redrawn column, ``signoff sim
signoff/oloramp.toml`` of the offset and channel benches at tt, the comparator bench at ss_cold
and ss_hot and the noise bench at ff_hot; ``signoff run signoff/column.toml`` (SIGNOFF PASS).*

The cross-coupled pairs sat outside the latch input pair, so s_x and s_r each ran about 18 um
across the latch on adjacent tracks. MC1 to MC4 and the first inverters now sit between the
input pair and the centre line, and each regenerating node runs about 9.5 um between grounded
metal3 shields. The wiring on each node fell from 13.0 to 11.3 fF and the coupling between them
from 3.7 to 2.2 fF. clk_b costs more than its own charge because the p nodes, lt and one
regenerating node swing against it, so every coupling to it is charged across twice the supply;
it now takes the lowest track beside the reset gates, and its coupling to each p node fell from
1.08 to 0.40 fF. A probe showed no current through MT and the reset devices together at either
clock edge. The scratch deck fell from 3.52 to 3.40 uA and the channel from 3.30 to 3.20 uA at
tt, with the same codes (max_error_lsb 1.21). The offset sigma rose from 0.73 to 0.83 mV (30
samples, mean +0.11 mV), still within the row, for a reason not found yet; the noise estimate is
426 uV at ff_hot and the lag at ss_hot stays 3 counts. The column still misses 3 uA.

We also halved the load replica's current (a second device in series with MB4 and a replica
stack of sixteen devices). nload held within 0.8% at every corner, but its doubled gate area,
charged by half the current, took start-up at ss_cold from 9.2 to 29.3 us against 20 us, and it
added 11% to the column's area, so it was not taken. Halving the reference branch moved the
tails by up to 3.4% between corners, because in the models a series pair of unit devices
differs from a single unit, so it was not drawn.

Latch changes taken back for the agreement row
----------------------------------------------

*Run: the clean-clone ``.ci/run`` of 1a82579 (exit 2).*

With both latch changes above, the CI run failed on one row that had been met: agreement read
2 LSB at tt. The transistor channel read 4, 260, 511, 511 and 990 and the model 4, 260, 511,
513 and 990 (trim code 118). The level at 512.75 LSB sits inside the gap between the column's
coarse and fine thresholds, so the transistors take segment 1 and read its end code, while the
model, whose coarse thresholds come from its own block run of the column, takes segment 2. With
the latch as drawn before, the model reads 512 there and the rows agree within 1 LSB. Both latch
changes are taken back until the coarse and fine thresholds agree, which removes the case. The
same run read the column at 3.198 uA, the codes within 1.75 LSB at every corner, coarse_fine_gap
1.243 LSB worst (ss_cold) and first_code_error 1.647 LSB worst (ss_hot), boundary_dnl 3.39 LSB
worst with 3 of 80 samples over, and took 2182 s and 241 core-minutes.

Noise on RAMP0 while the ramp runs
----------------------------------

*Runs: ``signoff sim signoff/oloramp.toml noise`` at tt, ss_hot and ff_hot (at 85 C) on each
string below; ``stability``, ``startup``, ``trim``, ``channel`` and ``agreement`` by ``signoff sim``
on the candidates named; ``model`` with 20 samples at each corner and 60 at tt; scratch decks of
the generator alone (two lines, operating points, loop gains), kept out of the project. Every
figure is on the schematic generator with the extracted column.*

The noise bench took its decision on RAMP1 with the generator held, the quietest state. With the
decision on each bus, held and running, the worst state was RAMP0 while the integrator runs:
549.9 uV at tt, 532.9 at ss_hot and 573.7 at ff_hot against 450 uV, and RAMP3 held read 488 to
536 uV. The string current's noise flows through the segments between a bus and the node held at
that moment, TAP0 in hold and TOP while the integrator runs, so RAMP0 sees three segments' worth
while it runs and RAMP3 in hold. The sink copied a 3.33 uA replica current 1:3 and then 1:10. A
1:N mirror gives its input device N times the output device's noise power, and a noise voltage
on the output device's gate reached RAMP0 with a gain of gm x 3R, about 13: at ff_hot the mirror's
input device alone gave 301 uV and the replica loop's loads 137 and 132 uV.

- An RC filter on the sink gate (ff_hot): 1 MOhm and 20 pF read 445.3 uV, the filter resistor
  alone 123 uV, with a 20 us time constant that the start-up row cannot carry; 300 kOhm and 15 pF
  473.5 uV; 100 kOhm and 15 pF 491.2 uV. With the gain of 13 the filter's own kT/C needs hundreds
  of pF.
- 16 kOhm and 100 pF with the mirror devices at L=4 for a lower gm/Id: 447 to 460 uV. The
  mirror's flicker noise below the filter's 100 kHz corner was left, and the output device then
  sat 20 mV from triode at ff_hot.
- The sink as a resistor, a copy of one segment, under one NMOS whose gate an amplifier drives so
  that the resistor holds 5/8 VREF. Noise on that node reaches RAMP0 three times over. A first cut
  with a 30 pF gate capacitor and a 100 kHz loop read 415.5 uV at ff_hot. Its review (one fresh
  reviewer, transients of two lines on the generator alone) found the held buses 3.5 to 4.6 mV low
  at count 12 after a sweep, because the slow loop's gate had followed TAP0 up through the sweep
  and took about 1.5 us a time constant to return, RAMP0 bowed by up to 0.94 LSB over the sweep,
  and the steps took 16 to 17 us to start up. The loop is now about 15 MHz wide (a 44 uA tail and
  no gate capacitor), and 30 pF on the divider tap, outside the loop, limits the divider's noise.
  The buses are back within 0.02 mV at count 12 at ff_hot and 0.09 mV at ss_cold (the integrator's
  own recovery), RAMP0 bows by 0.30 LSB against 0.39 before, the string's nodes settle within 3.2
  us of the supply ramp's end, and the sink loop keeps 66.5 to 71.1 degrees at the four corners and the three
  crossings (second review: no fault above low).
- Loads of W=16 L=16 left the amplifier 0.6 mV of systematic offset at ss_hot, and a divider of
  7.5 kOhm strips dropped 0.4 mV of VREF across the bench's 100 Ohm. W=28 L=16 loads and 30 kOhm
  strips hold REPLICA within 0.2 mV of 5/8 VREF at every corner.

With the step at 5/8 VREF, the string's current no longer falls as TAP0 rises, so every bus
spans the same 256 counts, where the old sink left RAMP3's span about 0.85 LSB longer than
RAMP0's at ff_hot. That moved the top code of the channel up by one or two, and the codes row
then missed at tt (2.24 LSB, 512.75 reading 511) and ss_hot (2.26 LSB, 511.25 reading 511, steps
of 249.77 and 249.92 mV). Both levels sit beside the 512 boundary, where the column's coarse
threshold lies above its fine threshold and, at ss_hot, the lag passes the head start, so a
level within about two LSB of a boundary reads the segment's end code; these are the pending
rows coarse_fine_gap and first_code_error. A step 0.3% short (249.2 to 249.4 mV, the sink
resistor's strips at L=131.2) met the codes row at all four corners (1.77 LSB worst, at tt) but
missed agreement at tt (511.25 read 511 on the transistors and 513 on the model). We drew the
sink resistor's strips 0.6% short instead (L=130.1), so the step is 251.2 to 251.4 mV and both
levels convert inside segment 1 at every corner: codes 0.56 to 1.30 LSB and agreement 1 LSB.
The four steps then span 1005 mV, a little over the 1.0 V swing. The codes row no longer has a
level each side of 512 at any corner; the boundary bench's pending rows judge that boundary.
This was taken back (next note).

The generator now draws 820 uA at tt against 786 uA, for the amplifier's 44 uA tail and 8 uA
bias, and the divider 1.6 uA from VREF. The mismatch samples of the model are new draws, since
the buffers' draws follow the string's in the netlist: 11 of 80 samples now pass 2.5 LSB on the
row boundary_dnl against 3 of 80 before, and ss_cold, where all 20 were within it, has 2 over
(3.28 LSB). Over 60 samples at tt, 4 are over both before and after the change (worst 3.25 and
3.55 LSB, mean 1.23 and 1.47 LSB). The row stays pending on the buffers' offsets.

Comparator delay in the timing constraints
------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml channel`` at the four corners and the clean-clone CI run
of 84fbe85 (extracted columns, schematic generator).*

The constraints gave the comparator outputs 20 ns after the strobe edge, a figure that no bench
had measured. At ss_cold they come up to 34.5 ns after it, so the reported setup slack of 27.44
ns was too high. The channel bench now times every
comparator change of its judged line from the strobe edge before it, at the simulator's own time
points, and the constraints take 35 ns from the worst corner (34.5 ns at ss_cold). The flow then
gives 11.58 ns of setup slack.

Codes just above the 512 boundary
---------------------------------

*Runs: ``signoff sim signoff/oloramp.toml channel`` at the four corners on the circuit of 45d744d
and on the change below, with the levels set both ways, and once at ff_hot with 1.62 V (``--at
vdd=1.62``); ``agreement``, ``noise``, ``stability``, ``startup``, ``trim`` and the model on
nominal devices by ``signoff sim`` on the change; the block benches at the three crossings.
Extracted columns, schematic generator.*

The codes row's two boundary levels, 511.25 and 512.75 LSB of 0.977 mV, both sat below the 512
boundary once the sink resistor was drawn 0.6% short, so the row no longer saw the boundary.
The channel bench now gives its levels in LSB of the drawn step over 256: 4.5, 511.25, 512.75,
513.75 and 1015.5, with the endpoint line through the lowest and highest. On the circuit of
45d744d (step 251.3 mV, so one LSB of 0.9816 mV in that run) the row missed at ff_hot, 2.24 LSB,
where 512.75 and 513.75 both read 511. It read 1.74 LSB at tt, 1.26 at ss_cold and 1.74 at
ss_hot, with 512.75 reading 511 at tt. With the old endpoints at 3.5 and 991.5 and the third
level at 513.5, it stayed inside 2 LSB at every corner (1.99 at ff_hot), so that set of levels
did not show the fault.

The cause is in the lead of the ramp over the strobes. With the head start D = 2 counts and a
lag of about 2 counts, a sweep crosses levels only up to the end of its segment. A level that
the coarse search sends to the lower segment reads that segment's end code, while its
neighbours above read the level plus about one, so the error reached 2 to 3 LSB. In the
channel the coarse search sends levels at least 1.8 LSB above the held boundary low at ff_hot
and 1.2 LSB at tt, more than the boundary bench's gap with a three-sigma pair, because five columns switch the
buses and the first coarse strobe follows the pixel steps.

- Step back to 5/8 VREF, sink resistor a copy of a segment (L=130.9), head start 2 counts, as
  recorded above: 2.24 LSB at tt (512.75 reading 511) and 2.26 at ss_hot.
- Step 0.3% and 0.6% short, as recorded above: the levels move, not the fault.
- Step at 5/8 VREF and head start 3 counts (HEAD_START 6, RUN at count 29), taken. The lead is
  then about one count, so the first and last codes of a segment are about one LSB wide and a
  level sent to the lower segment reads its end code one or two codes below its neighbours. The
  codes row reads 1.24, 0.76, 0.74 and 1.26 LSB at tt, ss_cold, ss_hot and ff_hot, and 1.25 at
  ff_hot with 1.62 V. At tt 512.75 still reads 511, 1.24 LSB from the line. Agreement reads 1
  LSB (513.75 reads 512 on the transistors and 513 on the model). The held steps that set the
  trim target are read at count 28.75, before RUN, and the trim codes fall by four, to 116, 216,
  196 and 30 at the four corners.

The architecture review of the change (one fresh reviewer) found that every bench set the head
start itself, that the logic bench's ideal code and its never-crossing levels assumed a lead of
zero, and that the trim target was read at count 29, where RUN now rises; all three are fixed.
It also found that the trim codes move down by about four, which leaves less room at ff_hot for
the model's mismatch samples (boundary_dnl is pending), and that the lag spreads from about 1
count at ff_hot to 2.6 at ss_hot, so the first code of a segment is up to 2 LSB wide at ff_hot.
No row judges that width. The coarse-to-fine gap itself is unchanged and stays pending.

With the new levels the latest comparator output of the judged line at ss_cold follows its
strobe by 35.6 ns (CI run of 3869c82), past the 35 ns that the constraints took, so they now
take 36 ns.

Codes at a 2 ns step: the Newton tolerance on X
-----------------------------------------------

*Runs: ``signoff sim signoff/oloramp.toml channel`` on the circuit of 7a9c000 with seven
columns (a5b59bc's deck), at the four corners and at ff_hot with 1.62 V, with scratch copies of
the deck at largest steps of 50, 2 and 1 ns and relative tolerances from 1e-3 to 1e-5, and
with the levels moved 1.5 LSB beside every boundary; ``agreement`` and ``flow`` on the same
circuit. Extracted columns, schematic generator.*

With the largest step cut from 50 ns to 2 ns and the signoff options alone (relative tolerance
1e-3), the codes row failed: 2.50 LSB at ff_hot, 2.76 at ff_hot with 1.62 V and 2.25 at tt, and
3.00 at ff_hot with a 1 ns step. The failure followed the top code, which sets the endpoint line
and read 1016 to 1018 against 1014 at 50 ns, while the buses agreed within 3 uV between steps.

The cause was in the simulation, not the circuit. X floats from the opening of AZ to the next
line, and nothing conducts into it, yet at 1e-3 each time point left its charge a little off
and the errors added over the 5 x 10^4 points of a line. The column at 511.25, which never
crosses at ff_hot, ended its sweep with X below a run at 1e-5 and 2 ns by:

.. list-table::
   :header-rows: 1

   * - Relative tolerance
     - 50 ns
     - 2 ns
     - 1 ns
   * - 1e-3
     -
     - 0.36 mV
     - 0.54 mV
   * - 3e-4
     -
     - 0.09 mV
     -
   * - 1e-4
     - 0.005 mV
     - 0.017 mV
     - 0.17 mV (0.02 mV with vntol 1e-8 and abstol 1e-14)
   * - 1e-5
     -
     - 0
     - 0.020 mV

0.5 mV at X is 1.2 LSB at the pixel, so late decisions came later, by up to three codes at the
top. The channel bench now runs at 2 ns with a relative tolerance of 1e-4, which costs about 1.6
times the solver's time of 1e-3, and ``make half-step`` runs it at 1 ns and 1e-5 outside CI (run once on 794eb43's deck: 1.50
LSB at ff_hot and 1.24 at ff_hot with 1.62 V). At
ff_hot the codes are 3, 511, 511, 512, 1014, 511 and 512 (4.5, 511.25, 512.75, 513.75, 1015.5,
513.0 and 514.5 LSB) at 1e-4 and at 1e-5 with a 2 ns step, and at 1e-5 with 1 ns the top code
reads 1015. X at the strobe that decides it stood 18 uV apart between those two runs. The row
reads 1.26 and 1.50 LSB on them. The 50 ns bench had read the right top code, because fewer
points carried less error. In the clean-clone CI run of a5b59bc the five channel runs
took 1215 to 1469 s of analysis, and the whole run 1887 s and 190 core-minutes, over the 30
minutes and 180 core-minutes that CI is held to (``ci_time`` on ``signoff/pending``).

Converged, the row holds at every corner with margin to spare (2 ns, 1e-4):

.. list-table::
   :header-rows: 1

   * - Levels
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot, 1.62 V
   * - the bench's seven
     - 1.25
     - 1.26
     - 0.99
     - 1.26
     - 1.75
   * - 4.5, 254.5, 257.5, 513.5, 766.5, 769.5, 1015.5
     - 1.00
     - 1.01
     - 0.99
     - 1.01
     - 1.50

What remains beside the 512 boundary is what the row already carried. At ff_hot the coarse
decision at count 21 flips with X about 0.8 mV lower than the fine strobes do, so 512.75 and
513.0 go to segment 1 and read its end code, and the 3-count head start against the short lag
of fast devices makes 513.75 and 514.5 both read 512. Both stay within 1 LSB of the endpoint line there, and coarse_fine_gap stays pending. The
agreement bench at 2 ns and 1e-4 reads 1 LSB at tt (513.75, 1015.5 and 514.5 one code apart).

With the new levels the latest comparator output at ss_cold followed its strobe by 38.9 ns, and
by 43.5 ns with the levels beside every boundary, past the 36 ns that the constraints took. They
now take 44 ns, and the flow gives 3.71 ns of setup slack (was 9.86).

The other decks with X floating (offset, boundary, the model's column runs, comparator) still
run at the relative tolerance of 1e-3; they were not rerun at 1e-4. Their transients are far
shorter than a line of fine strobes, but how far each is off has not been measured.

While the deck grew to seven columns, columns 5 and 6 were first wired to column 4's supply
source, so column 4 read 13.5 uA at ff_hot. The sources are ideal 0 V meters, so only the
current figures were wrong. The supplies were corrected before the deck was committed. The
runs at 1e-3 with 2 and 1 ns and the one at 1e-4 with 1 ns and no vntol or abstol ran on the
first wiring; every other run quoted here is on the corrected deck.
