Crossings of the operating ranges
=================================

The four sign-off corners pair slow devices with high resistors and capacitors and fast
devices with low ones. Before the corners count as closed, each block's shortest bench is run
once more, outside CI, at the crossings that the specification's ranges allow:

- slow devices at 1.62 V and -20 C, which is the sign-off corner ss_cold and runs in CI;
- fast devices at 85 C and the low supply, 1.62 V (ff_hot_low_supply);
- slow devices with resistors and capacitors low, at 1.62 V and -20 C (ss_cold_passives_low);
- fast devices with resistors and capacitors high, at 1.98 V and 85 C (ff_hot_passives_high).

The crossings are corners of ``benches/crossings.toml``, which CI does not run. The ramp
generator's figures are from the schematic and the column's from the extracted column.
``make crossings`` runs them all; the commands named below run one block each.

Ramp generator
--------------

Run: ``signoff sim benches/crossings.toml stability startup trim --corner
ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high -j 3``, with the string's sink held
at 5/8 VREF across a copy of a segment by a fast loop, on commit 3869c82.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_passives_low
     - ff_hot_low_supply
     - ff_hot_passives_high
   * - buffer phase margin (deg)
     - at least 55
     - 69.9
     - 64.5
     - 80.7
   * - loop phase margin (deg), least of the other loops
     - at least 55
     - 56.9 (held integrator)
     - 59.0 (held integrator)
     - 66.5 (string sink)
   * - string sink loop phase margin (deg)
     - at least 55
     - 70.1
     - 71.0
     - 66.5
   * - trim span error (LSB), at code
     - at most 0.5
     - 0.19 (63)
     - 0.09 (45)
     - 0.04 (174)
   * - start-up settling (us)
     - at most 20
     - 8.90
     - 7.14
     - 6.38

Every loop, the trim and start-up hold at the three crossings. The held integrator has the least
margin, 56.9 degrees with slow devices and low capacitors, where its integrating capacitor is
smallest against the output pole. The start-up bench holds the generator and one column, on the
extracted column as drawn by ``make layout``.

Column
------

Run: ``make crossings``, the same run as above, on the extracted column as drawn by ``make
layout``: latch input pair W=4 L=1, MOS capacitors MCX and MCR W=0.8 L=1, second stage
equalised, lvt mux.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_passives_low
     - ff_hot_low_supply
     - ff_hot_passives_high
   * - preamp settling residue at X when the storage opens (uV)
     - small share of an LSB
     - 20.0
     - 8.0
     - 6.9
   * - first stage lag (counts)
     -
     - 1.05
     - 1.00
     - 1.06
   * - lag to the latch inputs (counts)
     -
     - 1.81
     - 1.96
     - 1.79
   * - strobes from bus crossing to decision (counts)
     -
     - 2
     - 2
     - 2
   * - wrong coarse decisions, three-sigma preamp offset
     - 0
     - 0
     - 0
     - 0

The coarse decisions beside the boundaries hold at the three crossings, as at the four sign-off
corners. The first stage's lag is 1.00 to 1.06 counts and the lag to the latch inputs 1.79 to
1.96 counts, against 1.26 to 1.37 and 2.37 to 2.61 on the first drawing, whose larger MOS
capacitors and latch input pair held the codes row back at ss_hot; every decision now comes two
strobes after its bus crossing.

Residual offset at the slow corners
-----------------------------------

The offset row runs at tt only in CI (30 samples). ``make offset-corners`` runs the same bench
with 30 samples at ss_hot and at ss_cold (``signoff sim signoff/oloramp.toml offset --corner
ss_hot --samples 30``, and the same at ss_cold), on the extracted column as drawn at 561a771,
whose comparator is unchanged since. Both miss the row's 1.0 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt (CI run of 1372d3c)
     - ss_hot
     - ss_cold
   * - residual offset sigma at the pixel (mV)
     - at most 1.0
     - 0.774
     - 1.000
     - at least 1.142, with one sample beyond the -5.0 mV start of the sweep
   * - range of the samples (mV)
     -
     -
     - -2.82 to +1.87
     - -5.00 to +1.75
   * - samples that crossed within the sweep
     - every sample
     - 30 of 30
     - 30 of 30
     - 29 of 30

At ss_hot the sigma is 1.0004 mV, over the limit by 0.4 uV. At ss_cold sample 23 read crossed at
the first fine strobe, so its offset is at or beyond the start of the sweep (-5.0 mV), and the
sigma counts it at -5.0 mV, so 1.142 mV is a lower bound. That strobe comes 4 counts after the
fine-entry equalisation, whose residue is the subject of the row first_code_error. Both corners
carry the auto-zero's unstored share of the first stage's offset (the note on auto-zero settling
in ``doc/design_failures.rst``), which the 7.5 counts from the release of EQ to AZO leave at
about 7% at ss_hot.
