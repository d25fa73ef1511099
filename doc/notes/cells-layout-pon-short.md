# PON shorted to VSS after the hold-offs of cells 2 and 3 went

Cause: the metal4 bar from C_POR's top plate to PON was drawn at the height of the inverter's gate, which follows the device row. Removing the hold-offs of cells 2 and 3 took two metal3 tracks out of the south band, so the row, M_PRE0 and the inverter moved 2.2 um south, and the bar then crossed the metal4 over C_POR's bottom-plate strip, which sits on the VSS strap. LVS read PON on VSS and C_POR, with both plates on one net, dropped.

Fix: the bar runs north of the strip, at the inverter's height or 1.5 um above the strip's top, whichever is higher, and a short metal4 drop joins it to the inverter's PON stack. The gain cells pass DRC and LVS again (`signoff run signoff/gain_cells.toml`).
