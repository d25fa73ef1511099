# Buffer gain below 2.5 dB at ss_hot with a 3 pF C_B

With C_B at 3 pF the buffer gave 4.67 dB at tt and 2.31 dB at ss_hot, against at least 2.5 dB at the worst corner.

## Cause

The gate of M1 (320 um at L = 0.15 um) loads C_B with about 0.35 pF, the gate-source capacitance plus the Miller share of the gate-drain capacitance. That is twice the first estimate, so C_B lost 0.94 dB at 770 MHz.

## Fix

C_B is 6 pF (55 um by 55 um). The loss is 0.46 to 0.52 dB over the corners, and the gain is 5.12 dB at tt and 2.98 dB at ss_hot. The bottom plate stays on IN, where the gain-cell load keeps the node at about 55 ohm.
