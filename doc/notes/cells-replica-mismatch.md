# Cell current over 150 IBk leaves 0.9 to 1.1 with mismatch

The replicas are 8/0.15 (cell 0) and 4/0.15 (cells 1 to 3), one or two fingers of the cells' own finger. With ten mismatch samples at tt (`signoff sim signoff/gain_cells.toml gain_cells_block --samples 10`, each cell fed 100 uA alone) the ratio of cell current to 150 IBk was:

| Cell | Schematic | Extracted layout |
|---|---|---|
| 0 | 0.92 to 1.06, sigma 0.049 | 0.89 to 1.12, sigma 0.073 |
| 1 | 0.91 to 1.19, sigma 0.080 | 0.81 to 1.09, sigma 0.089 |
| 2 | 0.94 to 1.12, sigma 0.057 | 0.93 to 1.08, sigma 0.049 |
| 3 | 0.90 to 1.14, sigma 0.066 | 0.91 to 1.12, sigma 0.069 |

Without mismatch the ratios are 1.00 to 1.03 on the schematic and 0.995 to 1.042 on the extracted layout at the four corners (`signoff run signoff/gain_cells.toml`).

Cause: a replica of 0.6 or 1.2 um2 of gate carries the mismatch of one or two fingers into the whole cell, while the cell's 150 or 300 fingers average theirs out. The spread is of the same size on the schematic and on the extracted layout, so the drawing does not cause it and cannot remove it.

Fix: the replica must grow in the schematic at the same finger, which keeps the ratio geometric only if the cell grows with it or IBk does. Until then the block's own row (`replica_ratio` in `signoff/gain_cells.toml`) holds the nominal ratio only, and with gm growing as the square root of the current a ratio of 1.19 moves that cell's gain by about 0.8 dB (estimated, not simulated), which the gain law sees as an error of one tap.
