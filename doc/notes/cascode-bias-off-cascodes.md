# Off cascodes conducted when OUT sat low

A held-off cell's input device carries nothing, so its inner drain rises until its cascode passes only the input's leakage. With VCAS fixed by its replica at 1.27 to 1.31 V and OUT at 0.48 to 0.60 V (ss_cold with mismatch in the pfet load's bias, and ss at 1.62 V and 85 C with resistors high), VCAS less OUT came within 0.1 V of the cascode's threshold. The off cascode then conducted with its source at OUT and tap-0 signal reached OUT through the input device's gate-drain capacitance: -25.6 dB at VCTRL_MAX at ss_hot_high on the schematic (a scratch `op` deck at that crossing, `signoff sim --schematic`), with the off cascode's gate overdrive (gate-source voltage less the model's threshold) at -0.08 V.

## Fix

The cascode bias clamps VCAS against OUT's DC level. M_SENSE, an nfet_01v8 at the cascodes' length with its gate on VCAS and its source on OUT through a 20 kohm, 2.5 pF filter, is an off cascode in small. Its current is mirrored 200 to 1 into a sink on VCAS, so VCAS settles where M_SENSE carries about 1 uA (83 nA/um), which is 0.20 to 0.25 V under threshold over the corners. Where OUT sits high the sense device carries nanoamperes and VCAS is the replica's own voltage, so the nominal corners keep their headroom (VCAS 1.243 V at tt and 1.250 V at ss_cold against 1.243 and 1.270 V before). At ss_hot_high the clamp lowers VCAS from 1.306 to 1.160 V, the off cascode's overdrive goes from -0.08 to -0.24 V, and the gain at VCTRL_MAX from -25.6 to -29.0 dB (scratch `op` deck, schematic). The `cascode_off` bench holds the overdrive of every off cell's cascode at VCTRL_MAX and VDD at -0.15 V or lower at each corner.

## Failures on the way

- First cut: the replica drove VCAS through 20 kohm and the sink had no limit. With 40 pF of decoupling VCAS took about 1.5 us to rise at power-up, because the replica's 200 uA source slews the capacitor through the resistor. Worse, while the power-on path held T0 at OUT, OUT sat near 0.7 V, the clamp pulled VCAS down, the replicas' own cascodes (gated by VCAS) could no longer sink IBk, and T0 followed the replica node to 1.45 V. Cell 0 then drew 32 mA once VCAS recovered (a scratch power-up deck at tt, schematic). A faster filter on OUT and a follower from the replica to VCAS did not cure it, because the clamp fought them.
- Kept: the replica drives VCAS directly again, and the sink's pfet mirror takes its current through M_LIM, a copy of the reference of about 19 uA, so the clamp sinks 150 uA at most and can move VCAS by about 0.1 V at most against the replica. That keeps the replicas' cascodes working whatever OUT does, and the `startup` rows hold at the four corners.

## Decoupling

The cascodes' gate-drain capacitance (about 1 pF in all) carries OUT's swing into VCAS, and with 10 pF VCAS swung at 8 % of OUT at 770 MHz. The noise figure at ss_hot on the extracted core fell from 5.996 to 5.981 dB with the decoupling at 40 pF, and to 5.971 dB at 80 pF (scratch `signoff sim ... noise --corner ss_hot` runs). 40 pF is kept. The decoupling slows VCAS at power-up to about 0.25 us, inside the `startup` rows.

## Loop

The clamp is a feedback loop with its dominant pole at VCAS (the decoupling against the replica's conductance) and the mirror nodes two decades higher. A scratch step of the cascode bias alone, with OUT driven through 110 ohm from 0.62 to 0.52 V and back, moved VCAS monotonically both ways at tt, ss_cold and ss at 1.62 V, 85 C with resistors high, with no overshoot past its settled values (1.247 to 1.182 V at ss_cold). No row of CI holds this; the `startup` and `function` transients exercise the loop at the four corners.
