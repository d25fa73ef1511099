# Hold-offs take IBk from cells that carry 1 % of the tail or more (open)

The `gain_cells` bench sweeps VCTRL from 0.40 to 0.80 VDD in steps of 0.025 VDD and prints, for each cell carrying at least 1 % of the tail, the current that its hold-off takes from IBk. The project's row allows 5 %. On the schematic (`signoff sim` of `gain_cells`, one nominal run at each corner) the worst shares are:

| Corner | Worst share | Cell and VCTRL |
|---|---|---|
| tt | 0.29 | cell 1 at 0.650 VDD |
| ss_cold | 0.12 | cell 1 at 0.650 VDD |
| ss_hot | 1.00 | cell 0 at 0.550 and 0.575 VDD, cell 1 at 0.700 VDD (0.98) |
| ff_hot | 1.00 | cell 1 at 0.675 VDD |

With ten mismatch samples at tt the worst reads 0.59, and every sample is above 0.05.

Cause: a hold-off is gated by another cell's replica node, which is already high while the held cell still carries a few percent of the tail. The cell 1 hold-off (gate on IB3) takes 3 % of IB1 at 0.625 VDD and 29 % at 0.65 VDD at tt, as cell 3 takes over. At 85 C the 120 um cell 0 hold-off conducts enough below threshold to take all of IB0 at 0.55 VDD, where IB3 is still below 1 % of the tail. The earlier nine-step sweep printed these cell ratios too, but its rows look at one step of each cell only.

Status: not fixed. The cell ratios printed beside the shares show the same steps (cell_ratio_worst 0.73 at tt and 3e-5 at ss_hot).
