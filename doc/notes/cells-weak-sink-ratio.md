# Weak sinks on VCAS stole the current of cells near 1 %

Cause: the first hold-off was a long nfet on every replica node with its gate on VCAS. A sink of 1 uA, and then a stack sinking 0.5 uA, took 15 to 85 % of IBk where a cell carries 1 to 4 % of the tail, so cell currents fell to 0.15 to 0.6 of 150 IBk at those steps. A sink weak enough to keep the ratio cannot hold a tap below 0.1 V at 0.1 % of the tail, because it carries current in proportion to the node voltage in both cases.

Fix: each hold-off is gated by the replica node of a cell that carries a large current exactly when the held cell is off, so the hold-off carries almost nothing while its own cell is on. Cell 0 is held by IB3, cell 1 by IB3, cell 2 by IB0 and cell 3 by IB1. The cell ratios are now 0.98 to 1.09 at every step and corner, apart from cell 1 at 0.65 VDD (see cells-t1-discharge).
