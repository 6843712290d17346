Column current: a change to the plan
====================================

This is a proposed change to the plan's column (``comparator`` and its bias), written for review
before it is built. Nothing below is built. The figures are from the runs named beside them. Its
review is in ``doc/design_review.rst`` (rows 25 to 34): a bias line shared by 64 columns recovers
from the columns' kicks in about 85 counts on the present reference branch, and speeding it up
costs the whole saving, so the shared bias is not taken as it stands; the narrower latch stays as
the next step.

Where the current goes
----------------------

The column row is 3 uA at typical on the extracted column. The column draws 3.57 uA at tt in the
channel bench (``signoff sim signoff/oloramp.toml channel``, extracted column with the latch input
pair at W=4 L=1). A scratch deck of one extracted column with held inputs and a strobe every count
splits it:

- bias, the same with no strobe: 1.89 uA, of which the first stage's tail 1.08, the second
  stage's tail 0.54, the column's own reference branch (IBIAS to pbias) 0.135 and the load
  replica branch (nload) 0.134;
- the strobe: 2.17 uA more in the deck, where every count strobes; the channel's line strobes
  256 of its 288 counts and reads about 1.7 uA. With the wiring capacitance taken off every
  latch, clock and output-buffer net the deck reads 2.94 uA, so the drawn latch's wiring costs
  about 1.1 uA of it (clk_b 0.45, the regenerating nodes 0.44, p_x, p_r and the latch tail node
  0.30, the output buffers and the output latch 0.32, each taken off alone; these overlap,
  since the couplings between the groups count in each).

The plan's budget was 1.0 uA for the preamp tail, 0.5 uA for the latch and its clock and 0.3 uA
for the bias share and drivers. The second stage (0.54 uA) came later, with the two-stage
comparator, and the drawn latch takes three times its budget. Neither tail can shrink: the
noise estimate is 426 uV at ff_hot against 450, and the codes row at ss_hot holds with 0.26 LSB
to spare. Halving the latch input pair's area again broke the offset row (1.92 mV sigma), since
the latch's offset reaches the pixel divided only by about 5.9.

Proposed change
---------------

1. **Bias shared by a bank of columns.** One ``column_bias`` cell per bank of 64 columns makes
   pbias (from IBIAS, as the column's MB1 and MB2 do now) and nload (as MB4 and the replica stack
   do now), and drives both lines along the bank with a decoupling capacitor of its own on each.
   The column keeps its tail mirrors (MB3 and MB5) and its loads, and loses MB1, MB2, MB4 and the
   eight replica devices; its port IBIAS becomes two ports, PBIAS and NLOAD. Saving: 0.27 uA a
   column, less a share of 0.004 uA for the bias cell.
2. **A narrower latch.** The latch is redrawn with its clock inverter on the column's centre line,
   so that clk_b spans the tail and reset devices (about 8 um) instead of the latch's whole width
   (29 um, half of it there only for symmetry), and with the regenerating nodes' tracks shortened
   by the same amount. The output latch becomes a NAND latch fed by the first inverters, and the
   second inverters of the output buffers go. Estimate: 0.5 to 0.7 uA less in the deck, 0.4 to
   0.5 uA in the channel.

Estimate at tt: 1.62 uA of bias and about 1.2 uA of strobe, 2.8 to 2.9 uA, against 3 uA.

What the change must show
-------------------------

- The shared lines are kicked by all 64 columns at once, at every strobe and every mux switch,
  through each tail device's drain-gate capacitance and each load's gate: the lines must be back
  within a small share of an LSB's worth of tail current before the next decision. The channel
  bench then holds one bias cell, the five columns, and the gate and drain-gate capacitance of
  the other 59 columns on the two lines, switched as the five are.
- Noise on the shared lines is common to the bank: it moves every column's tail and loads
  together, which the differential preamp rejects only to its matching. The noise bench adds the
  bias cell's noise on both lines, referred to the pixel through one column.
- The bias cell starts up within the start-up row, with the bank's load on its lines.
- The narrower latch keeps clk_b's coupling to each pair of regenerating and p nodes equal, and
  the offset row holds on the extracted column.
- The column current row counts the column's own supply plus the bias cell's current over 64.
