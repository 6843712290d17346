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
   * - 30
     -
     - The integrator runs (head start D = 2 counts).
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

Each mux switch moves X by up to a quarter of the bus span times C_R over the total
capacitance on X (about 110 mV), which saturates the preamp. Shorting the preamp outputs (EQ)
removes that memory, but while they are shorted the latch inputs see what the output offset
storage holds with its sign reversed: the preamp offset and the step that the input switch left
on X. After EQ opens, the outputs regain it with the preamp's time constant tau, and regain the
signal with the same time constant, so a level at the threshold moves by V exp(-t/tau) / (1 -
exp(-t/tau)) for a strobe t after the opening.

- Both coarse strobes come at least 4.5 counts after the EQ that they follow. The preamp is
  designed for tau of at most 1.0 count at every corner, so the residue is at most 1.1% of
  what the storage holds (0.07 mV at X for a three-sigma preamp offset of 6 mV).
- The first fine strobe comes 4 counts after EQ opens, so the residue on the first codes of
  every segment is at most 1.9% (0.11 mV at X, 0.25 LSB at the pixel, for the same offset). EQ
  is shared by all columns, so it falls on every segment. It enters the boundary steps, and the
  real-number model carries it.
- At the start of auto-zero, EQ is held for 4.5 counts while the pixel returns to reset and X
  is clamped. Whatever the previous line left in the preamp is gone before the storage
  settles, and the preamp then has 7.5 counts (7.5 tau) to settle on its own offset before
  AZO opens.
- The input switch opens at count 8, when the buses have recovered from the previous sweep for
  8 counts. What RAMP0 has still to settle then is sampled on C_R, and is the same on every line
  that follows a sweep, so it is a common offset that the endpoint correction removes. The
  first line after reset does not carry it.

The bench boundary runs twelve columns with a three-sigma preamp offset of either sign and the
pixel 3 LSB on either side of each boundary, and counts the coarse decisions that pick the
wrong segment.

Lag and head start
------------------

The fine decision lags the bus crossing by the strobe rounding (one count), the ramp path's lag
(about 0.2 count) and the preamp's time constant (0.7 to 1.0 count). The integrator therefore
starts D = 2 counts before the window opens. The difference between the real lag and D must
stay within 0.3 count at every corner and level, otherwise the first or last codes of a segment
pile onto one code. The channel bench prints each column's lag, and each bus at the two coarse
strobes (counts 21 and 27) and at the first fine strobe (count 32). RAMP2 takes the pixel steps
of every column through C_R while X floats (counts 13 to 16), and must be back within 0.25 LSB
of its held start by the first strobe.

Droop of X by leakage, at most 1 pA on C_P over 25.5 us, is 0.13 LSB at the pixel.
