# T0 charges too slowly with a 120 pF C_IN

With C_IN at 120 pF, T0 carries about 125 pF to VSS (the coil holds RFIN at VSS). The `function` bench at ss_cold read T0 at 0.349 V at the end of the first step against 0.842 V at DC, and span_db fell to 25.7 dB (run o120_fn_ss_cold, first-cut cells with the larger C_IN in a scratch ladder netlist, schematic).

## Cause

T0 charges only from IB0 through R_ISO0. IB0 is 100 uA, and at ss_cold the steering delivers it about 0.45 us after the start of the supply ramp, so 125 pF needs about 1 us of slew alone. R_ISO0 stays at 2 kohm, because a smaller resistor adds its own noise at T0, and it sets a settling time constant near 0.3 us with the replica.

A follower from VDD whose gate sat one threshold above the replica (an lvt diode in the IB0 path) was tried first and did not help. While T0 is low, R_ISO0 pulls the replica node to within IB0 x R_ISO0 of T0, so the follower's gate stays low as well. The diode also put the IB0 pin near 1.5 V at ss_cold through its body effect, too close to VDD for the steering's output mirror.

## Fix

At power-up a switch connects T0 to OUT. Cell 0 then works as a diode fed by R_L and charges C_IN from the supply to near its own bias within about 0.2 us. R_POR (565 kohm) and C_POR (1.25 pF) hold PON low for about 0.7 us after the supply, and an inverter turns PON into EN, which drives the 10/0.5 um switch. The switch is nfet_01v8_lvt because a regular nfet stopped T0 one threshold below EN, near 0.74 V at ss_cold. Once EN falls the switch is off, so it adds no noise, and the replica settles the remainder through R_ISO0.

| design, C_IN | corner | t0_bias_end_step1 (V) | t0_bias_dc (V) | run |
|---|---|---|---|---|
| first cut, 24 pF | ss_cold | 0.8345 | 0.8415 | o_fn_ss_cold |
| first cut, 120 pF | ss_cold | 0.3495 | 0.8415 | o120_fn_ss_cold |
| kept, 120 pF | ss_cold | 0.8185 | 0.8287 | F4_function_ss_cold |
| kept, 120 pF | tt | 0.7740 | 0.7752 | F4_function_tt |
| kept, 120 pF | ss_hot | 0.7694 | 0.7715 | F4_function_ss_hot |
| kept, 120 pF | ff_hot | 0.7214 | 0.7190 | F4_function_ff_hot |

The bench averages T0 over 1.0 to 1.2 us from the start of the 0.2 us supply ramp. At ss_cold T0 ends 10 mV low. About 4 mV of that is the replica itself, whose node reaches 0.825 V at 1.0 us against 0.829 V at DC while the steering's IB0 settles, and the rest is R_ISO0 settling. C_IN values below 120 pF are in doc/notes/noise-figure-ss-hot.md and doc/notes/cells-t0-lag-supply.md. All figures come from schematic netlists.
