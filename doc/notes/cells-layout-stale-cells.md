# Gain cells drawn over the previous run's cells

A `make draw` after the schematic change drew the new block on top of the cells of the previous run. Magic logged "Can't place a cell on an exact copy of itself" for every leg, and the script stopped with "The edit cell is already a descendant" once it made a device cell after it had started on the top cell.

Cause: `load NAME` reads `build/layout/NAME.mag` when it exists, so the top cell and every device cell started from what the last run had saved, and a generator then drew a second device into its cell. As long as the sizes stayed the same the result matched, which hid the fault in the first drawing. The cell makers also left Magic editing the cell they had just made.

Fix: the script deletes `build/layout/gain_cells*.mag` before it draws, and every procedure that makes a cell returns to the cell that was being edited.
