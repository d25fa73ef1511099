# Switch points settle too slowly after the supply ramp

The first `function` run of the whole LNA with the steering schematic read span_db = 31.0 dB at tt against the 40 dB limit, with 12.6 mA of supply current over the first step and T0 at 0.43 V at its end against 0.79 V at DC.

## Cause

The divider was 251 units of about 1.09 kohm (274 kohm, 6.6 uA). VR1 sees about 67 kohm from the divider and about 7 pF of gate capacitance from the 1600 um pair 1, so it settled with a time constant near 0.5 us. After the 200 ns supply ramp VR1 was still at 0.32 V, so the pairs sent the tail to the later cells and cell 0 and T0 started late.

## Fix

The divider units are res_high_po 5.73 um by 3.75 um (about 285 ohm, 72 kohm in all, 25 uA). VR1 now settles in about 0.13 us, and the same run gives span_db = 52.1 dB with T0 at 0.7876 V at the end of the first step against 0.7879 V at DC. The steering draws about 20 uA more.
