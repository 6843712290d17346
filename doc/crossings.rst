Crossings of the operating ranges
=================================

The four sign-off corners pair slow devices with high resistors and capacitors and fast
devices with low ones. Before the corners count as closed, each block's shortest bench is run
once more, outside CI, at the crossings that the specification's ranges allow:

- slow devices at 1.62 V and -20 C, which is the sign-off corner ss_cold and runs in CI;
- fast devices at 85 C and the low supply, 1.62 V (ff_hot_low_supply);
- slow devices with resistors and capacitors low, at 1.62 V and -20 C (ss_cold_passives_low);
- fast devices with resistors and capacitors high, at 1.98 V and 85 C (ff_hot_passives_high).

The crossings are corners of ``benches/crossings.toml``, which CI does not run. Every figure
below is from the schematic. ``make crossings`` runs them all; the commands named below run
one block each.

Ramp generator
--------------

Run: ``signoff sim benches/crossings.toml stability startup trim --corner
ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high -j 3``, with the ramp buffers'
PMOS pairs at 960 um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_passives_low
     - ff_hot_low_supply
     - ff_hot_passives_high
   * - buffer phase margin (deg)
     - at least 55
     - 69.6
     - 63.9
     - 80.3
   * - loop phase margin (deg), held integrator
     - at least 55
     - 56.9
     - 58.7
     - 78.0
   * - trim span error (LSB), at code
     - at most 0.5
     - 0.03 (66)
     - 0.17 (44)
     - 0.01 (186)

Every loop and the trim hold at the three crossings. The held integrator has the least margin,
56.9 degrees with slow devices and low capacitors, where its integrating capacitor is smallest
against the output pole.

The start-up bench, which holds the generator and one column, settles within 7.04 us at
ss_cold_passives_low, 5.38 us at ff_hot_low_supply and 4.66 us at ff_hot_passives_high,
against 20 us. These runs are from ``signoff sim benches/crossings.toml comparator boundary
startup --corner ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high -j 2``, on the
two-stage comparator.

Column
------

Run: the same command, two-stage comparator, boundary bench at a 0.5 ns step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_passives_low
     - ff_hot_low_supply
     - ff_hot_passives_high
   * - preamp settling residue at X when the storage opens (uV)
     - small share of an LSB
     - 0.49
     - 0.84
     - 0.43
   * - first stage lag (counts)
     -
     - 0.71
     - 0.71
     - 0.72
   * - lag to the latch inputs (counts)
     -
     - 1.53
     - 1.48
     - 1.59
   * - strobes from bus crossing to decision (counts)
     -
     - 2
     - 2
     - 2
   * - wrong coarse decisions, three-sigma preamp offset
     - 0
     - 6
     - 0
     - 0

The comparator recovers and decides alike at the three crossings. The coarse decisions beside
the boundaries fail at the cold crossing, as they do at the sign-off corner ss_cold (4 of 12
wrong). The wrong decisions follow the sign of the planted offset, so at low temperature more
of the stored offset is left at the coarse strobes than the 4.5 time constants allow for. This
is listed in ``signoff/pending`` under the row boundary_decisions.
