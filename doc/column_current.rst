Column current
==============

The column row is 3 uA at typical on the extracted column, and its figure is the largest of the
channel bench's five columns, each the mean of its own supply current over the judged line. The
column as drawn draws 3.57 uA at tt in the channel bench (every column within 0.02 uA of the
others), so it misses the row. Two changes to the latch brought it to 3.20 uA and were taken
back, because with them the model and the transistors disagreed by 2 LSB on the level beside the
512 boundary (``doc/design_failures.rst``); they come back once the coarse and fine thresholds
of a column agree.

Where the current goes
----------------------

A scratch deck of one extracted column with held inputs and a strobe every count splits it. With
the clock inverter on the centre line and the NAND output latch it read 3.52 uA (3.79 uA as
drawn now), somewhat more than the channel, whose line strobes 256 of its 288 counts, and the
split by wiring group below is from that deck.

- Bias, the same with no strobe: 1.89 uA, of which the first stage's tail 1.08, the second
  stage's tail 0.54, the column's own reference branch (IBIAS to pbias) 0.135 and the load
  replica branch (nload) 0.134.
- The strobe: 1.63 uA in that deck (1.91 uA as drawn now). Taking the wiring capacitance off one group of nets at a time,
  the regenerating nodes s_x and s_r cost 0.40 uA, clk_b 0.35 uA, p_x, p_r and the latch's tail
  node 0.23 uA and the inverters, the output latch and CMP 0.17 uA. The groups overlap, since the
  couplings between them count in each; all of them together cost 0.82 uA.

The plan's budget was 1.0 uA for the preamp tail, 0.5 uA for the latch and its clock and 0.3 uA
for the bias share and drivers. The second stage (0.54 uA) came with the two-stage comparator,
and neither tail can shrink while the noise estimate sits at 426 uV at ff_hot against 450 and
the coarse and fine thresholds already need faster stages, not slower ones.

Steps taken
-----------

.. list-table::
   :header-rows: 1

   * - Change
     - Channel at tt (uA)
     - Outcome
   * - latch input pair at W=8 L=1 (the drawn column's first latch)
     - 3.77
     - over the row
   * - latch input pair at W=2 L=0.5, a quarter of its area
     - not run
     - offset row broken (1.92 mV sigma), not taken
   * - latch input pair at W=4 L=1
     - 3.57
     - kept, offset 0.78 mV
   * - bias shared across a bank of 64 columns with a narrower latch
     - not built
     - the shared lines recover from the columns' kicks in about 85 counts (review rows 25 to 34)
   * - clock inverter on the latch's centre line, NAND output latch on the first inverters
     - 3.30
     - built, offset 0.73 mV; taken back with the next (agreement row)
   * - latch core around the centre line, s_x and s_r half as long between shields
     - 3.20
     - built, offset 0.83 mV; taken back, since the agreement row failed (2 LSB)
   * - load replica branch at half current
     - not run
     - start-up at ss_cold 29.3 us against 20 us, not taken
   * - reference branch at half current
     - not drawn
     - tails moved by up to 3.4% between corners

Next steps
----------

- The full-height metal2 columns of the cross-coupled devices and the inverters, now the largest
  part of the regenerating nodes' wiring.
- The replica branch at half current with a start-up aid on nload (0.067 uA), or the bias shared
  across a bank with a faster line (0.27 uA), which the review turned down as it stood.
- More gain ahead of the latch, so that its input pair can shrink without breaking the offset
  row; this competes with the comparator change that the coarse and fine thresholds need.
- Strobes that stop in a column once it has decided save nothing in the row, whose figure is the
  column that decides last.
