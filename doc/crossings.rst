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
