# Supply current rises at the 0.5 VDD step with a large C_IN (open)

With C_IN at 120 pF the `function` bench reads 21.40 mA at tt over the 0.50 VDD step, against 19.78 mA at DC at the same VCTRL. The same cells with C_IN at 24 pF read 19.84 mA there (F4_function_tt and B2_function_tt, schematic netlists). The supply limit is 22 mA at tt.

## Cause

When VCTRL steps from 0.40 to 0.50 VDD, IB0 falls from 83 uA to 5 uA within the 20 ns edge, but T0 only falls as fast as replica 0 discharges the 125 pF at T0 through R_ISO0. At a few microamperes the replica's gm gives a time constant near 1 us, so cell 0 still carries about 1.6 mA more than its share at the end of the step while cell 1 already carries its own. The cell 0 hold-off does not act here, because cell 0 is still above 1 % of the tail.

## Status

Not fixed. The row holds, but the head stage that the steering is to gain adds current near VCTRL_MIN, and the margin at this step is 0.6 mA. A smaller C_IN trades noise for this margin.

| C_IN | supply at the 0.50 VDD step, tt (mA) | noise figure at ss_hot, VCTRL at VSS (dB) | runs |
|---|---|---|---|
| 60 pF | 20.32 | 6.40 | c470_fn_tt, c470_nvss |
| 80 pF | 20.66 | 6.35 | c625_fn_tt, c625_nvss |
| 120 pF | 21.40 | 6.30 | F4_function_tt, F4_noise_vss_ss_hot |

A faster fall of T0 needs a sink on T0 that only conducts while T0 is above the replica, and a level shift for it costs the same headroom that stopped the precharge follower (doc/notes/cells-t0-precharge.md).
