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
     - ``channel``: two consecutive lines, both judged, each starting from buses that have just
       swept (the trim line runs before them), and each bus printed at counts 26 and 29
       (``bus*_line*_count26``, ``bus*_line*_count29``)
   * - 2
     - A preamp slow enough for the noise budget lags 1.4 counts past a one-count head start, so code 256k+255
       is 2.4 LSB wide and the next code is missing
     - high
     - Preamp tau of 0.7 to 1.0 count, noise counted with it, and a head start of D = 2 counts set in half
       counts by the RTL parameter ``HEAD_START``; the stored code is the count of the strobe that saw the crossing
     - ``channel``: levels at codes 3.5 and 259.5 on transistors; ``noise``. The logic bench with ideal
       comparator cases at 0.3, 254.5, 255.5 and 512.3 LSB is not built yet (pending)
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
     - ``model`` (boundary_dnl over 20 samples). Not built yet (pending)
   * - 5
     - A string-current error moves all three boundaries while the trim code was picked without mismatch
     - high
     - The model trims every sample from its own span and step
     - ``model``. Not built yet (pending)
   * - 6
     - Ramp-path lag (buffer tracking, string RC, integrator start) acts as comparator delay and differs per
       bus
     - medium
     - The head start D covers the whole fine-path lag; the model takes each bus's lag from a block simulation
     - ``channel``: levels at 511.25 and 512.75 straddle the boundary between the PMOS-input and NMOS-input
       buffers. Model part not built yet (pending)
   * - 7
     - Large lvt PMOS pairs load the taps with about 2.3 pF, so the taps lag 1.2 to 2.9 counts
     - medium
     - n-well of the PMOS pair tied to its source, pfet_01v8 where headroom allows, 2.5 kOhm segments
     - ``channel`` (tap lag shows as error at the boundary levels) and ``trim`` (span over 256 counts)
   * - 8
     - 7.5 pA of switch leakage at 85 C droops X by 1 LSB over a sweep
     - medium
     - Long-channel 1.8 V auto-zero switch on X, at most 1 pA at ff_hot; the model carries the droop
     - ``channel`` at ff_hot (codes row, all corners). Droop in the model not built yet (pending)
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
