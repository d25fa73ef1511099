# Cell 0 recovers slowly when VCTRL falls from VDD to VSS (open)

At VCTRL = VDD cell 3 carries the whole tail, cell 0's hold-off is engaged and T0 sits near VSS. When VCTRL then falls to VSS, IB0 must recharge T0, which carries C_IN, and the node of replica 3 discharges only through the replica's own subthreshold current, so the copy of IB3 that engages the cell 0 hold-off stays up for a while.

The first cut, with a 120 um hold-off gated by IB3, read 13.1 mA of supply current at the end of a 1 us hold at VSS after VDD against 19.9 mA at DC (the `function` deck at tt on the schematic, `signoff sim --schematic`). The present circuit, with the difference-gated hold-off and C_IN at 80 pF, reads 15.0 mA at the end of that hold against about 21.5 mA, and the output amplitude is 5.8 dB under its settled value (a scratch copy of the `function` deck with the steps in the order VDD, VSS, 0.50 to 0.80 VDD, tt, schematic core). The two causes above were not separated.

Status: not fixed, and it stands in `signoff/pending`. The `function` bench reaches VSS from 0.40 VDD, where cell 3 is already off, and settles there within its 1 us hold, so its rows do not see this case. A fix needs a path that empties IB3, or the hold-off gate, once cell 3 has lost its steering current, and a faster recharge of T0 than IB0 alone gives.
