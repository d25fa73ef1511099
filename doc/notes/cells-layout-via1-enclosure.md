# First drawing of the gain cells: 7,061 errors in Magic's full rules

Cause: the generator draws every drain and source column in metal1 0.23 um wide, and the via1 placed on it is 0.26 um wide. Metal1 reached past the via only along the column, over the column's width, so each end of every via left two corners without the 0.03 um of metal1 that via.5a asks for in one direction (6,792 errors). The metal2 stubs from the R_ISO heads were 0.5 um wide under vias 1.9 um long (268 errors), and the metal5 riser of T2 ended at the edge of its via4 (1 error).

Fix: every via1 is drawn by one procedure that paints metal1 and metal2 over the via's full width and 0.03 um past both of its ends, and the metal5 riser runs 0.3 um past the via4. Magic's full rules and the kit's KLayout deck then report no error (`signoff run signoff/gain_cells.toml`, drc).
