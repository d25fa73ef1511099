# Cell 0 recovers slowly when VCTRL falls from VDD to VSS (open)

Cause: at VCTRL = VDD cell 3 carries the whole tail, and IB3 holds the cell 0 hold-off (120 um, gate on IB3) hard on. When VCTRL falls to VSS, IB3 loses its steering current and discharges only through replica 3, whose subthreshold current falls with the node. Until IB3 is low, the cell 0 hold-off takes part of IB0.

In a transient of the whole LNA on the schematic at tt (the `function` deck with VSS held 4 us after the VDD step, run once through `signoff sim --schematic`), the hold-off took 73 uA of IB0 in the first 0.2 us after the edge and still 6 uA after 4 us, with IB3 falling from 0.73 to 0.50 V. The supply current fell to 5.6 mA 0.5 us after the edge, read 13.1 mA at the end of a 1 us hold and 19.0 mA after 4 us, against 19.9 mA at DC.

Status: not fixed. The `function` bench reaches VSS from 0.40 VDD, where cell 3 is already off, and the supply current then settles within the 1 us hold (20.08 mA in the transient against 19.89 mA at DC, the 0.2 mA that the -30 dBm tone adds at maximum gain). A fix needs a path that empties IB3, or the hold-off gates, once cell 3 has lost its steering current.
