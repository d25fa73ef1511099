# Cell 3 hold-off from IB0 lost to the cell 0 hold-off

Cause: cell 3 was first held off by a copy of replica 0 (gate on IB0), while cell 0 is held off by 30 copies of replica 3 (gate on IB3). At 0.55 VDD both currents are small (IB0 0.4 uA, IB3 0.06 uA), and the strong cell 0 hold-off pulled IB0 down first, which released cell 3. T3 sat at 0.35 to 0.46 V with IB3 at 0.06 % of the tail.

Fix: cell 3 is held by IB1, which is above 50 % of the tail wherever cell 3 must be off, through a stack of two 0.42/8 um nfets. No two hold-offs now gate each other with strong devices. T3 is at most 0.057 V at 0.55 VDD over the four corners.
