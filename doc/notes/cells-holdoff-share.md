# Hold-offs took current from cells above 1 % of the tail

In the first cut the cell 1 hold-off took up to 40 % of replica 1's current near 0.65 VDD, and cell 0 fell from 0.09 mA to nothing between 0.55 and 0.575 VDD. A hold-off may take at most 5 % of a replica's current while its cell carries 1 % of the tail or more. It must still hold an off cell's gate within 0.1 V of VSS, so that no signal of an earlier tap reaches OUT at VCTRL_MAX, and it must discharge a tap quickly when its cell turns off.

## Cause

Each hold-off was a copy of another cell's replica with a fixed ratio (cell 0 by 30 copies of replica 3, cell 1 by a stack on IB3, cell 2 by a weak stack on IB0, cell 3 by a weak stack on IB1). The steering's shares overlap differently at every corner, so no fixed ratio is weak enough where two cells share the tail and strong enough at the end of the range. At ss_hot cell 0 still carries 1.2 % of the tail at 0.575 VDD with IB3 at 1.6 uA, and cell 1 carries 1.35 % at 0.70 VDD with IB3 at three times IB2. A ratio that respects these points leaves about 3 uA to discharge the 125 pF at T0.

## Fix

Cells 0, 1 and 2 are held by the difference of two replica currents. A copy of the engaging replica feeds a pfet mirror into a node H. A copy of the blocking replica and a constant sink of about 2 uA (a 0.42/8 um nfet on VCAS) draw from H, and a diode at H sets the gate of the hold device. While the blocking side is the larger, H sits at VSS and the hold device carries nothing, so a cell that the steering still feeds loses no current. Cell 3 keeps a plain copy of replica 0, because cell 3 only reaches 1 % of the tail after cell 0 has fallen below it.

| cell | engaged by | blocked by | hold-off active when | hold device |
|---|---|---|---|---|
| 0 | IB3, copy of about 1/4 | IB1, copy of about 1/40 | IB3 > 0.1 IB1 + 8 uA | 16/0.15 um, 16 times the net current |
| 1 | IB3, copy of about 1/4 | IB2, copy of about 2.5 | IB3 > 10 IB2 + 8 uA | 0.42/8 um, 1/127 of the net current (0.2 uA at most; doc/notes/cells-holdoff-cliff.md) |
| 2 | IB0, copy of about 1/10 | IB1, copy of about 1/10 | IB0 > IB1 + 20 uA | 0.5/0.15 um, half the net current |
| 3 | IB0, copy of about 1/50 | | always | 0.42/0.5 um |

The constant sink was added after the first version of this circuit read 0.3 dB high on the `noise_vss` scratch bench at ss_cold for codes 0 and 7. With VCTRL at VSS both IB3 and IB1 are below 1 uA, so H0 was set by leakage, and the noise analysis settled on another operating point than the ac analysis (5.5 % more gain). With the sink, H0 sits at VSS there and the three codes agree within 0.001 dB.

## Result

The scratch deck `holdoff` runs the `gain_cells` bench circuit at 17 VCTRL points from 0.40 to 0.80 VDD, code 4, and divides each hold device's current by its IBk wherever IBk is at least 1 uA (runs F4_holdoff_*, schematic netlists).

| corner | largest share, cell 0 (%) | cell 1 (%) | cell 2 (%) | cell 3 (%) | T2, T3 at 0.40 VDD (mV) | T0, T1 at 0.80 VDD (mV) |
|---|---|---|---|---|---|---|
| tt | below 0.01 | below 0.01 | below 0.01 | 0.13 | 0.2, 0.0 | 0.00, 0.00 |
| ss_cold | below 0.01 | below 0.01 | below 0.01 | 0.08 | 0.2, 0.0 | 0.00, 0.00 |
| ss_hot | below 0.01 | below 0.01 | below 0.01 | 2.44 | 3.0, 0.1 | 0.00, 0.12 |
| ff_hot | 0.01 | below 0.01 | below 0.01 | 0.20 | 3.2, 2.6 | 0.02, 0.19 |

In the transient of the `function` bench circuit (scratch deck `steps`, runs F4_steps_*), T0 is at 14 to 112 mV at the end of the 0.70 VDD step and below 5 mV at the end of the 0.80 VDD step, and T1 is below 13 mV at the end of the 0.80 VDD step, at every corner.

Note that below 1 % of the tail a cell now follows its own IBk until its hold-off takes over, where the first cut cut it off. At tt the gain at 0.65 VDD is 0.7 dB higher than in the first cut, which is the current that the cell 1 hold-off no longer takes. The law calculation and the trim constants should be taken again from these cells.

## Cells 2 and 3 lost their hold-offs

With the redesigned steering, pairs 2 and 3 sit behind the control attenuator and their transitions are about twice as wide, so at the hot corners cell 2 still carries about 1 % of the tail at 0.425 VDD and cell 3 about 1.5 % at 0.525 VDD. The difference-gated hold-off of cell 2 (engaged once IB0 exceeds IB1) then took 78 % of IB2 at 0.425 VDD at ss_hot, and the plain hold-off of cell 3 took 15 % of IB3 at 0.525 VDD at ss_hot and 13 % at ff_hot (`gain_cells`, schematic).

A hold-off is needed only where an earlier tap must not reach OUT, that is for cells 0 and 1 toward VCTRL_MAX. Cells 2 and 3 sit on taps 38 and 57 dB below tap 0, so their small currents at high gain add nothing that matters to the gain or the noise. Their hold-offs (M_ON0, M_HPD0, M_HP2, M_BL1B, M_HD2, M_OFS2, M_HOLD2 and M_HOLD3) are removed, and T2 and T3 follow their own IBk. The largest hold-off share is now 0.99 % (ss_hot), 0.27 % (ff_hot) and below 0.001 % at tt and ss_cold. Gain, S11, the noise figure at ss_hot and the function span did not move by more than 0.02 dB (ac at tt and ss_cold, noise at ss_hot, function at tt, scratch copies of the netlists).
