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

Run: ``signoff sim benches/crossings.toml comparator boundary --corner
ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high -j 2 --out build/crossings``, on the
extracted column (faster latch, second stage equalised, lvt mux) as drawn by ``make layout``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_passives_low
     - ff_hot_low_supply
     - ff_hot_passives_high
   * - preamp settling residue at X when the storage opens (uV)
     - small share of an LSB
     - 22.6
     - 8.7
     - 7.7
   * - first stage lag (counts)
     -
     - 1.31
     - 1.26
     - 1.37
   * - lag to the latch inputs (counts)
     -
     - 2.37
     - 2.43
     - 2.61
   * - strobes from bus crossing to decision (counts)
     -
     - 3
     - 3
     - 2
   * - wrong coarse decisions, three-sigma preamp offset
     - 0
     - 0
     - 0
     - 0

The coarse decisions beside the boundaries hold at the three crossings, as at the four sign-off
corners. The extracted column's first stage is slower than the schematic's (1.26 to 1.37 counts
here, against 0.71 to 0.72 on the earlier schematic), because of the wiring on its outputs, and
the decision comes three strobes after the bus crossing at two crossings. This is the lag that
misses the codes row at ss_hot, listed in ``signoff/pending``.
