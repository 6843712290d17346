Design review
=============

The plan was reviewed before any design work by three reviewers who had no part in it, working cases by hand
from the specification, the plan and the kit's model files. Every finding below was fixed in the plan before the
circuits were drawn. The last column names the bench or run of this project that covers the finding, or says
that it is not covered yet; the rows named there are in ``signoff/oloramp.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Held buses recover through a 75 kOhm string (1.5 us at tt); on the second line the buses are still 32 mV
       high when the sweep starts and the levels read 11 to 16 LSB off
     - high
     - String current about 100 uA with 2.5 kOhm segments (150 ns); every bus within 0.1 LSB of its held start by
       count 12
     - ``channel``: the judged line follows the trim line, so it starts from buses that have
       just swept, and each bus is printed at counts 21, 27 and 32 (``bus*_line1_count21``,
       ``bus*_line1_count27``, ``bus*_line1_count32``)
   * - 2
     - A preamp slow enough for the noise budget lags 1.4 counts past a one-count head start, so code 256k+255
       is 2.4 LSB wide and the next code is missing
     - high
     - Preamp tau of 0.7 to 1.0 count, noise counted with it, and a head start of D = 2 counts set in half
       counts by the RTL parameter ``HEAD_START``; the stored code is the count of the strobe that saw the crossing
     - ``channel``: levels at codes 3.5 and 259.5 on transistors; ``noise``; ``logic``:
       ideal-comparator cases at 0.3, 254.5, 255.5 and 512.3 LSB (row ``logic_bench``)
   * - 3
     - A preamp saturated on RAMP2 still reads crossed two counts after the switch to RAMP1, so the column
       takes segment 0 and returns 255 (dead bands up to 9 LSB)
     - high
     - Preamp outputs equalised for half a count at every mux switch; the latch-side plates of the output
       offset storage capacitors float, so the stored offset is kept
     - ``channel``: level at code 259.5 (``code_line*_column1``)
   * - 4
     - Boundary budget taken at the median of the largest of 60 draws; a fixed seed passed only 40 to 73% of
       the time
     - high
     - Whole buffer at most 0.35 mV sigma; random part budgeted at the 90th percentile of the largest draw
       (1.6 LSB), systematic parts within 0.8 LSB
     - ``model``: row ``boundary_dnl`` over 20 fixed-seed samples at every corner (not met,
       ``signoff/pending``)
   * - 5
     - A string-current error moves all three boundaries while the trim code was picked without mismatch
     - high
     - The model trims every sample from its own span and step
     - ``model``: every sample is trimmed from its own held starts and span (``trim_code``
       printed for each sample)
   * - 6
     - Ramp-path lag (buffer tracking, string RC, integrator start) acts as comparator delay and differs per
       bus
     - medium
     - The head start D covers the whole fine-path lag; the model takes each bus's lag from a block simulation
     - ``channel``: levels at 511.25 and 512.75 straddle the boundary between the PMOS-input and NMOS-input
       buffers; ``model``: each bus's lag from the generator's block run of the corner
       (``bus*_lag_counts``)
   * - 7
     - Large lvt PMOS pairs load the taps with about 2.3 pF, so the taps lag 1.2 to 2.9 counts
     - medium
     - n-well of the PMOS pair tied to its source, pfet_01v8 where headroom allows, 2.5 kOhm segments
     - ``channel`` (tap lag shows as error at the boundary levels) and ``trim`` (span over 256 counts)
   * - 8
     - 7.5 pA of switch leakage at 85 C droops X by 1 LSB over a sweep
     - medium
     - Long-channel 1.8 V auto-zero switch on X, at most 1 pA at ff_hot; the model carries the droop
     - ``channel`` at ff_hot (codes row, all corners); ``model``: X's leakage from the column's
       block run of the corner (``x_leakage_fa``) droops X in every sweep
   * - 9
     - One count between the input and output switch openings stores only 63% of the input switch's injection
     - medium
     - Output offset storage switches open four counts after the input switch (counts 12 and 16)
     - ``offset``: the column runs the line timing with the input switch opening at count 12 and the output
       switches at count 16, one mismatch sample a run
   * - 10
     - A trim that matched the whole ramp run to the string step added D LSB to every end code
     - medium
     - Trim bench and model measure the span over exactly 256 counts
     - ``trim`` (``span_error_lsb`` over 256 counts from one count after RUN rises); ``channel`` uses the
       same measure in its trim line and prints ``trimmed_span_error_lsb`` on the first judged line
   * - 11
     - With the lowest channel level at code 32, a dead band at the start of segment 0 was invisible after
       endpoint correction
     - medium
     - Lowest level at code 3.5
     - ``channel``: level at code 3.5 (``code_line*_column0``)
   * - 12
     - 143 to 200 core-minutes is 75 to 100 minutes on two cores
     - medium
     - Each model run simulates only operating points and short transients; the whole run planned at 160
       core-minutes
     - CI wall time and core-minutes recorded in the README for each landing

Findings after the first circuit
--------------------------------

The first whole-channel run on transistors and a second reading of the plan gave four more
findings. The changed line timing that answers 13 and 14 (``doc/line_timing.rst``) was then
reviewed again by one reviewer who had no part in it and read only the specification and the
changed plan; its three findings are 17 to 19.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Equalising the preamp outputs at a mux switch puts the stored offset, reversed, on the latch
       inputs. A coarse strobe 1.5 counts later still sees about 22% of it, so a level a few LSB past
       a boundary picks the wrong segment and reads that segment's end code
     - high
     - RAMP2 is selected during the settle phase, and every coarse strobe comes at least 4.5 preamp
       time constants after the equalisation it follows (strobes at 21 and 27)
     - ``boundary``: twelve columns, pixel 3 LSB either side of each boundary, preamp offset at plus
       and minus three sigma, wrong decisions counted at every corner (row ``boundary_decisions``).
       No wrong decision at any corner since finding 20 was fixed
   * - 14
     - The preamp stored the previous line's overdrive: the pixel returned to reset while X floated,
       the preamp saturated and had not recovered when the storage opened, so the lag from bus
       crossing to strobe ran from 1.2 to 9 counts across corners and levels
     - high
     - The pixel moves to reset only while X is clamped, EQ is held for the first 4.5 counts of
       auto-zero, and the preamp's recovery is bounded
     - ``channel``: each column's lag and its spread from the 2 counts that the head start is set for; ``comparator``: settling
       residue at X when the storage opens after a full-scale line (under 1.2 uV at every corner)
   * - 15
     - The noise estimate counted the whole sample on X, although the output storage opens four
       counts later and stores most of it
     - medium
     - A transient measures the share of a charge step on X at the input switch opening that survives
       to the decision, and only that share is counted
     - ``noise``: three more columns measure the surviving share (``x_sample_share``), and only that
       share of the sample on X is counted
   * - 16
     - The channel bench took 26 to 45 minutes a corner and CI 108 to 197 core-minutes before the
       drawn column, the model and the faults
     - medium
     - One judged line after the trim line, and the transient's time steps cut
     - CI wall time and core-minutes in the README
   * - 17
     - With the fine-entry equalisation released 2 counts before the first fine strobe, a 6 mV
       preamp offset moves the first code edges of every segment by 15.7% of it (0.7 LSB sigma per
       column), which drops codes 256k and 256k + 1 in about one column in ten and breaks the 2.5
       LSB boundary budget
     - high
     - The front end moved earlier: auto-zero equalisation released at 4.5, AZ at 8, AZO at 12,
       RAMP2 at 12.5, fine-entry equalisation released at 28, 4 counts before the window (1.9%)
     - ``boundary`` for the coarse decisions; ``model`` for the first codes of each segment over
       mismatch (row 36)
   * - 18
     - The changed timing no longer converts in the specification's 264 counts with an 8-count
       segment pick; no arrangement with strobes 4.5 time constants after each equalisation does
     - medium
     - The line stays at 288 counts, so the line rate holds. Conversion from the first coarse
       strobe takes 267 counts, and this is recorded as not met
     - ``doc/line_timing.rst``
   * - 19
     - The channel bench printed the buses at the old strobe counts, and RAMP2 now takes the pixel
       steps of every column through C_R five counts before the first strobe
     - low
     - Each bus is printed at counts 21, 27 and 32
     - ``channel``: ``bus*_count21``, ``bus*_count27``, ``bus*_count32``

Findings at the slow corners and on the drawn column
----------------------------------------------------

The runs at the four corners on the two-stage comparator and on the extracted column gave five
more. They are design faults of the circuit and the drawing, not of the plan,
and each is also in ``doc/design_failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At ss_cold the latch input pair carried 0.65 uA and had not resolved a 10 to 30 mV input
       when the decision was sampled, so 4 of 12 coarse decisions beside the boundaries were
       wrong; the unequalised second stage carried the coarse overdrive into the fine sweep
     - high
     - Latch input pair W=8 L=1 and tail W=1 L=0.5 (same gate area), second stage equalised with
       the first (MS8); the pair is now W=4 L=1 (row 24)
     - ``boundary`` (row ``boundary_decisions``) and ``channel`` (row ``codes``) at every corner,
       on the extracted column
   * - 21
     - The mux passes 0.9 V from 1.62 V at -20 C with both pass devices barely on (one count of
       R_on C_R), so after the last coarse switch X had not settled when RAMP2 swept through a
       level just above its start
     - high
     - Pass devices nfet_01v8_lvt W=1 L=0.15 and pfet_01v8_lvt W=1 L=0.35 (0.045 count at worst,
       0.82 before)
     - ``channel`` (row ``codes``) at ss_cold, on the extracted column
   * - 22
     - The first drawing coupled clk_b 2.24 fF to one regenerating node of the latch and 0.78 fF
       to the other, a +2.4 mV systematic offset at the pixel that the storage cannot cancel
     - medium
     - Latch drawn as a mirror image, clk_b equal on both halves, regenerating nodes between
       grounded shields
     - ``offset`` of ``signoff/column.toml`` on the extracted column (the sample mean is in the
       README)
   * - 23
     - The drawn wiring adds about 27 fF to each first-stage output, so the first stage's time
       constant at ss_hot grows from 0.94 to 1.69 counts (comparator bench, schematic against
       extracted) and the lag passes the head start by up
       to a count: 2.26 LSB at ss_hot on the extracted column
     - high
     - MOS capacitors MCX and MCR at W=0.8 L=1, giving up the wiring's share, and the latch
       input pair at half its area, which loads the second stage less: first-stage lag 1.38
       counts and lag to the latch 2.34 at ss_hot (``signoff sim`` of the comparator bench,
       extracted column); codes 1.74 LSB at ss_hot (CI run of 2065801 in the README, extracted
       column)
     - ``channel`` (row ``codes``) at every corner on the extracted column; ``comparator``
       bench's stage lags (not in CI)
   * - 24
     - About 50 fF of drawn wiring on the latch clock and the regenerating nodes, charged every
       count, adds about 0.85 uA to the column
     - medium
     - Partly: the latch input pair at half its area (W=4 L=1) takes 0.2 uA off, 3.57 uA at tt
       (CI run of 2065801, extracted column); a quarter of the area broke the offset row (1.92 mV,
       ``signoff sim`` of the offset bench, extracted); the shared bias of rows 25 to 34 is not
       built.
       Not fixed, three attempts recorded
     - ``channel`` (row ``column_current``), pending; ``offset`` for the latch's share of the
       offset

Review of the column-current change (not built)
-----------------------------------------------

``doc/column_current.rst`` proposes a bias shared by a bank of 64 columns and a narrower latch
with a NAND output latch, to bring the column under its 3 uA row. One reviewer with no part in it
read the specification, the plan and the proposal only, and ran short one-thread ngspice checks of
kit devices at tt (a diode's gm, gate and drain-gate capacitance, gate charge against drain swing,
instance multiplicity, a NAND pair's operating point). The reviewer did not see the column's
netlists and took the device sizes, the latch's topology and the rails' resistance as
assumptions; no column, bank or corner other than tt was simulated. Nothing of the change is
built: finding 1 takes away the shared bias's saving, so only the narrower latch stays as a next
step for the column_current row, which remains on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix required before building
     - Covered by
   * - 25
     - A pbias line shared by 64 columns carries 64 times the gate capacitance on the same
       reference branch: about 14 pF and 8.5 us (85 counts) against 222 fF and 133 ns now, so the
       kicks at the mux switches and the strobes' start decay across the fine window and into the
       next line's auto-zero; recovering as fast as now needs about 0.27 uA a column, the whole
       saving
     - high
     - Measure the code's sensitivity to pbias and nload at a boundary level and the lines' shift
       with strobes on and off, set a numeric limit, then show the slow line meets it or budget a
       line driver and recompute the saving
     - not built
   * - 26
     - The tails' drain-gate capacitance is 130 times larger in triode than in saturation; a bright
       bank kicks pbias by about 0.65 mV (0.8% tail current, 0.15 LSB at a boundary, set by the
       other columns' content) and a tail driven into triode by about 27 mV a strobe; linear
       capacitors switched as the five columns are would miss this and need ideal drivers
     - high
     - Model the other 59 columns as real columns, judge boundary levels with the bank all black
       and all white (difference at most 0.1 LSB), or carry the term into the model
     - not built
   * - 27
     - In ngspice 45 here, an ``m`` on a subcircuit instance replaces the ``m`` of the kit devices
       inside that subcircuit in every instance of it: a column instance with m=59 would shrink
       the five judged columns too
     - high
     - Expand the kit devices into unit devices and check the five columns' currents with and
       without the bank instance
     - not built
   * - 28
     - The tails' gate-source voltage is taken against the bias cell's VDD: the bank's 192 uA over
       about 125 Ohm of rail gives 12 mV and 15% less tail current at the far column (0.15 count
       of lag); the reference device's own mismatch shifts a whole bank by 3.6% sigma
     - medium
     - Rail and line resistance in the bench with a judged column at the far end; decoupling to
       the tails' own rail; a larger reference device
     - not built
   * - 29
     - At 0.135 uA the 14 pF line slews at 9.5 mV/us and settles in about 160 us against about
       2.5 us now
     - medium
     - Start-up against its row with the bank's load, or a start-up assist
     - not built
   * - 30
     - Noise on the shared lines is common to the bank; .noise without mismatch shows no gain from
       pbias to the differential output, and kicks and supply steps are outside .noise
     - low
     - One mismatch sample in the noise bench and a transient supply step on the shared lines
     - not built
   * - 31
     - The wiring parts of the strobe current (0.45, 0.44, 0.30 and 0.32 uA) add up to 1.51 uA
       against 1.12 uA for all of it at once, because couplings between the groups count in each;
       the estimate's margin is 0.1 to 0.2 uA
     - medium
     - Reconcile the breakdown; print the bias cell's share, the bank size and the IBIAS current
       apart
     - ``doc/column_current.rst`` states the overlap
   * - 32
     - Unequal clk_b coupling in a redrawn latch sets an offset that is the same in every column
       (about 2 LSB at the pixel for 1 fF), which a sigma row cannot see
     - medium
     - Compare the extracted couplings from clk_b to each paired node and print the mean offset
       beside the sigma
     - not built; the offset bench's samples give the mean (README)
   * - 33
     - A cross-coupled NAND pair at its operating point sits metastable (both outputs 0.858 V for
       about 155 ns); fed through one inverter it holds only if the regenerating nodes reset low
     - medium
     - A defined not-crossed state every line (a third input from AZ); a 10 uV overdrive at
       ss_cold and the threshold with the previous decision each way
     - not built
   * - 34
     - New ports (PBIAS and NLOAD for IBIAS), a new leaf cell, and the bias cell and bank load in
       the offset, noise and channel benches, whose time grows
     - medium
     - Part of the change, if built
     - not built

Findings of the review of the drawn column
------------------------------------------

One fresh reviewer read the drawn column's netlist, the line timing, the control block and the
clean-clone CI run of the drawn column, and checked each finding against that run's channel
table. These are findings 17 to 21 of the plan's review record; the table numbers them on from
the rows above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Both comparator stages are equalised together and rebuild the stored offset through two
       poles, so at ss_hot the residue is about 11% at the first coarse strobe and 7.5% at the
       second. At three sigma of the pair the coarse threshold sits up to 2.5 LSB from the fine
       threshold of the same column, and on nominal devices at tt the level 512.75 reads 511
     - high
     - Not fixed in the circuit yet. Measured: on nominal devices the gap is the strobe
       history (the first strobe after a quiet spell decides 0.155 mV at X from the settled
       fine strobes, through the latch's kickback), and with mismatch it is the first stage's
       stored offset regained after EQ. Three tries in ``doc/design_failures.rst``. The model
       carries each sample's threshold at both coarse strobes
     - ``boundary``: ``coarse_fine_gap_lsb`` at every corner, pair at plus and minus three
       sigma, pixel within 1 LSB of each boundary (row ``coarse_fine_gap``, pending); ``model``:
       ``coarse_fine_gap1_lsb`` to ``coarse_fine_gap3_lsb`` (row ``boundary_dnl``)
   * - 36
     - The first fine strobe comes 4 counts after EQ opens, so the first codes of every segment
       carry up to 14% of the stored offset at ss_hot
     - high
     - Not fixed in the circuit yet. The model carries the thresholds of the first eight fine
       strobes after the last EQ, from the same block run
     - ``boundary``: ``first_code_error_lsb`` at every corner (row ``first_code_error``,
       pending); ``model``: ``first_fine_threshold_lsb`` and the transfer over a full sweep
       (rows ``boundary_dnl``, ``monotonic``, ``inl_stretch``)
   * - 37
     - While AZO is closed the storage capacitors load the first stage, which settles onto its
       offset with 2.3 to 3.0 counts; 7.5 counts before AZO leave about 8% unstored at ss
     - medium
     - Not fixed yet. Measured at ss_hot: about 7% of the offset unstored. Two tries in
       ``doc/design_failures.rst`` (earlier release of EQ, smaller storage capacitors), neither
       taken; the fix needs a lighter load on the first stage while AZO is closed
     - ``offset`` at tt in CI (row ``offset``); ``make offset-corners`` at ss_hot and ss_cold,
       30 samples each, recorded in ``doc/crossings.rst`` (1.000 mV and at least 1.142 mV,
       both over 1.0 mV, with one ss_cold sample beyond the -5.0 mV start of the sweep)
   * - 38
     - About 26 flip-flops a column clocked every count draw about 12 uW, twice the analog
       column, and no figure reported it
     - high
     - One Gray-coded count shared by the bank; in each column only the decision sample is
       clocked every count, and the crossing count and the code load under clock gates
       (sky130_fd_sc_hd__dlclkp) once a line
     - ``flow``: ``logic_power_uw_per_column`` from the routed bank of 32 columns with one line of
       the logic bench's switching activity, 2.88 uW a column in the CI run of 1372d3c against an
       aim of 1 uW (``doc/design_failures.rst``)
   * - 39
     - segment[1] and the ramp select were each loaded from the comparator output at the first
       coarse strobe, so an output changing in the capture window could leave segment[1] = 0
       with RAMP3 selected
     - high
     - One register per column takes the coarse decision, and the segment and the select are
       both decoded from it
     - ``logic``: the comparator output forced within 1 ps either side of the first coarse
       sampling edge, segment and select checked against each other (row ``logic_bench``, no
       failure in the CI run of 1372d3c). In zero-delay RTL the previous block passes this case
       too, so the fix stands by construction, not by the case

Review of the slope trim change
-------------------------------

The model's first mismatch runs showed the boundary at 512 carrying the middle buffer's offset
twice, because the span was trimmed to the held step from RAMP0 to RAMP1. Trimming it to the mean
of the three held steps was reviewed before it was built by one reviewer with no part in it, who
read the specification, the plan and the proposal only and ran a Monte Carlo of the budget in
Python, no circuit simulation. The change built is the reviewer's alternative: the span is
trimmed to the middle of the largest and smallest held step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - With a mean-step trim and buffers at 0.35 mV, the systematic step of 0.96 mV across the
       PMOS-to-NMOS boundary at ff_hot leaves 0.66 LSB at 512, and 20 samples exceed 2.5 LSB
       in 13% of draws (90th percentile 2.56 LSB)
     - high
     - Trim to the middle of the largest and smallest held step (2.29 LSB at the 90th percentile
       over 20 samples with 0.35 mV buffers); the buffers still miss 0.35 mV (row 41)
     - ``model`` (row ``boundary_dnl``) at every corner over 20 samples; ``trim`` and
       ``channel`` use the same target
   * - 41
     - The buffers as drawn have 0.47 to 0.86 mV offset sigma (40-seed operating point at tt)
       against the plan's 0.35 mV; the loads carry most of it
     - high
     - Not fixed: resizing the loads and pairs for 0.35 mV cut the held integrator loop's phase
       margin at ff_hot to 42 to 52 degrees (``doc/design_failures.rst``)
     - ``model`` (row ``boundary_dnl``, pending)
   * - 42
     - A bench without mismatch cannot tell one trim target from another, so a copy of the rule
       left unchanged would go unseen
     - medium
     - The model bench computes the target from the four held starts in Python
       (``model.trim_target``, unit tests with unequal steps in both orders) and prints the
       span error against it at every sample
     - ``tests/test_model.py``; ``model``: ``trim_span_error_lsb``
   * - 43
     - The DAC law was stated as 0.12% a step, which does not follow from a base of 512 units
       plus the code (1/(512 + code) of the span a step)
     - medium
     - The channel bench and the model use only the proportional law, code = (512 + 128) x
       target / span(128) - 512, rounded; the trim bench searches the code directly
     - ``channel`` (``trim_code``, ``trimmed_span_error_lsb``) and ``trim`` at every corner
   * - 44
     - The held step across the PMOS-to-NMOS buffer boundary at ff_hot is 0.96 mV larger than the
       step below it (0.22 mV at tt), against 0.15 mV budgeted for the difference between the two
       buffer types
     - medium
     - Not fixed. The cause is found (``doc/design_failures.rst``): a change of the loads and
       second stages took the step to 0.02 to 0.12 mV at the four corners, but raised the
       buffers' random offset so that 11 of 80 model samples passed 2.5 LSB against 3, so it
       was not taken, and the boundary budget carries the measured 0.92 mV at ff_hot
     - ``buffer_offset`` by ``signoff sim`` at any corner (``boundary_extra_step_mv``, no row, not run in CI); ``model``
       (row ``boundary_dnl``, pending)
   * - 45
     - String-sink mirror noise, 574 uV on RAMP0 while the ramp runs (ff_hot); the bench decided
       on RAMP1 held only
     - high
     - Bench decides on every bus, held and running; the sink holds 5/8 VREF across a segment copy
     - ``noise``: rows ``noise``, ``noise_every_decision``
   * - 46
     - The constraints gave the comparators 20 ns, but CMP follows its strobe by up to 34.5 ns at
       ss_cold, so the reported setup slack was too high
     - medium
     - The channel bench prints the worst strobe-to-CMP delay; the SDC takes it from the worst corner
     - ``channel`` (``decision_delay_ns``); ``flow`` (row ``setup_slack``)
   * - 47
     - Levels up to 1.75 LSB above the 512 boundary read 511, up to 3 LSB off; the codes row's
       levels no longer straddled it
     - high
     - Levels placed from the drawn step; step at 5/8 VREF; head start 3 counts
     - ``channel`` (rows ``codes``, ``codes_typical``); ``agreement``; ``logic`` (never-crossing
       cases)
   * - 48
     - At 2 ns the codes row read 3.00 LSB at ff_hot; the default Newton tolerance drained X
       over a line
     - high
     - Channel and agreement at 2 ns, reltol 1e-4; checked at 1 ns, 1e-5
     - ``channel`` (rows ``codes``, ``codes_low_supply``); ``agreement``; ``make half-step``
