Line timing
===========

A line takes 288 counts of the 10 MHz clock (28.8 us). Counts 32 to 287 are the fine window,
and the two coarse comparisons fall in the counts before it. Lines follow each other with no
gap, so every line after the first starts from buses that have just swept.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Count
     - Phase
     - Action
   * - 0
     - auto-zero
     - AZ and AZO close, so X is clamped to VREF and the latch-side plates of the output offset
       storage sit at VREF. EQ closes and holds the preamp outputs together. The integrator is
       held.
   * - 0.5
     -
     - Mux to RAMP0, while X is clamped.
   * - 0 to 4
     -
     - The pixel column line returns to its reset level. It may move only while X is clamped.
   * - 4.5
     -
     - EQ opens. The preamp settles on its own offset for 7.5 counts before the storage opens.
   * - 8
     -
     - AZ opens (input switch on X).
   * - 12
     -
     - AZO opens, four counts after AZ, so the input switch's injection and kT/C are stored.
   * - 12.5
     - settle
     - Mux to RAMP2 at its held start, EQ closes.
   * - 13 to 16
     -
     - The pixel column line steps to its signal level.
   * - 16.5
     -
     - EQ opens.
   * - 21
     - coarse
     - First strobe, 4.5 counts after EQ opens.
   * - 21.5
     -
     - The decision is sampled. Mux to RAMP1 (crossed) or RAMP3, EQ closes.
   * - 22
     -
     - EQ opens.
   * - 27
     -
     - Second strobe, 5 counts after EQ opens.
   * - 27.5
     -
     - The decision is sampled. Mux to segment k, EQ closes.
   * - 28
     - fine
     - EQ opens.
   * - 29
     -
     - The integrator runs (head start D = 3 counts).
   * - 32 to 287
     -
     - Fine window, counter 0 to 255, one strobe at the start of every count.
   * - 288 (0)
     - end
     - Code = 256k plus the count of the first strobe that saw the crossing, or 256k + 255
       when the sweep never crosses.

Strobes come at rising clock edges, and each decision is sampled at the falling edge half a
count later. The mux switches at that same falling edge, so a switch costs no whole count.
EQ changes on both edges.

The line period is 288 counts as planned, so the line rate is unchanged, but the conversion no
longer fits the 264 counts (24 to 287) and the 8-count segment pick of the specification. The
first coarse strobe comes at count 21, so conversion from the first coarse decision to the last
fine strobe takes 267 counts, and the segment pick takes counts 21 to 27 after RAMP2 is selected
at 12.5. Every coarse strobe must follow its equalisation by 4.5 preamp time constants, and the
first fine strobe must follow the last one by about four, which with tau near one count gives at
least 12 counts from the first coarse strobe to the window. A faster preamp would shorten this
but raises the preamp's thermal noise past the noise budget. We keep the 288-count line and
record the 264 counts as not met.

Equalisation
------------

The selection of RAMP2 at 12.5 moves X by half of the full scale times C_R over the total
capacitance on X (about 230 mV), and each later mux switch by a quarter (about 115 mV), which
saturates the preamp. Shorting the stage outputs (EQ) removes that memory, but while they are
shorted the latch inputs see what the output offset storage holds with its sign reversed: the
stages' offsets and the step that the input switch left on X. After EQ opens, both stages
regain it through two poles, so the residue at a strobe is far above the exp(-t/tau) of one
stage. With the first-stage pair at three sigma (11.55 mV at X), measured at ss_hot on the
extracted column:

- The first coarse strobe (4.5 counts after a 4-count EQ) decides 0.38 to 0.46 LSB from the
  column's settled fine threshold, the second (5 counts after a half-count EQ) up to 0.78 LSB.
- The first fine strobe (4 counts after EQ opens) is up to 1.99 LSB off, the next 0.83 LSB and
  the third 0.31 LSB. EQ is shared by all columns, so it falls on the first codes of every
  segment. The model carries it.
- On nominal devices at tt the first coarse strobe also decides 0.155 mV at X (0.35 LSB) away
  from the fine strobes, because the fine strobes come every count and the latch's kickback
  over a run of strobes moves the decision level; a strobe after a quiet spell does not carry it.

The rows coarse_fine_gap and first_code_error hold these at 0.5 LSB and are not met yet
(``doc/design_failures.rst``).

- At the start of auto-zero, EQ is held for 4.5 counts while the pixel returns to reset and X
  is clamped. Whatever the previous line left in the preamp is gone before the storage
  settles, and the preamp then has 7.5 counts to settle on its own offset before AZO opens.
  While AZO is closed the storage capacitors load the first stage, whose time constant is then
  about 3.2 to 3.6 counts at ss_hot, so about 7% of its offset is not stored there (the offset
  runs at the slow corners are in ``doc/crossings.rst``).
- The input switch opens at count 8, when the buses have recovered from the previous sweep for
  8 counts. What RAMP0 has still to settle then is sampled on C_R, and is the same on every line
  that follows a sweep, so it is a common offset that the endpoint correction removes. The
  first line after reset does not carry it.

The bench boundary runs twelve columns with a three-sigma preamp offset of either sign and the
pixel 3 LSB on either side of each boundary, and counts the coarse decisions that pick the
wrong segment. It also finds each column's thresholds, with the same offsets, from pairs of
columns with the pixel 0.75 LSB below and above each boundary. Both columns of a pair run the
sequence of a level just above the boundary and then stay on the bus that starts there, held
at its start. Their latch input differences just before a strobe are interpolated to zero
between the two pixel levels, which gives the pixel level at which that strobe flips, with
the latch's own offset left out because it is the same at every strobe. The bench prints:

- coarse_fine_gap_lsb, the largest difference between the threshold at the coarse strobe that
  decides a boundary and the fine threshold (the mean of the strobes at counts 40 to 42);
- first_code_error_lsb, the largest difference between the threshold at the first fine strobe
  (count 32) and the fine threshold;
- each column's thresholds at these strobes and at counts 33 and 34, in LSB from the boundary
  at the pixel and in mV above VREF at X, and its attenuation to X and gain to the latch inputs.

Lag and head start
------------------

The fine decision lags the bus crossing by the strobe rounding (up to one count), the ramp
path's lag (0.1 to 0.5 count) and the comparator's delay, about 2 counts in all. With a lead e =
D - lag, code n of a segment takes the levels from n - 1 + e to n + e above the segment's start,
the first code taking everything below. The integrator starts D = 3 counts before the window
opens, so that e is about one count and the first and last codes of each segment are one LSB
wide. The same lead lets a sweep cross levels up to e - 1 above the end of its segment, and a
level that the coarse search sends to the lower segment reads that segment's end code, one or
two codes under the endpoint line. The lag spreads from about 1 count at ff_hot to 2.6 at ss_hot
(channel bench, extracted columns, CI run of a5b59bc), so e runs from about 2 to 0.4 and the
first code of a segment is up to 2 LSB wide at ff_hot. The channel bench prints each column's
lag (``lag_spread_counts`` is the largest distance from 2 counts), and each bus at the two
coarse strobes (counts 21 and 27) and at the first fine strobe (count 32). RAMP2 takes the pixel
steps of every column through C_R while X floats (counts 13 to 16), and must be back within 0.25
LSB of its held start by the first strobe.

Droop of X by leakage, at most 1 pA on C_P over 25.5 us, is 0.13 LSB at the pixel.
