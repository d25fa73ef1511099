# Crossed corners

The locked corners pair slow transistors with the cold, high-resistance case and with the hot, low-resistance case, and fast transistors with the hot, low-resistance case at 1.98 V. Each block's shortest bench was run once outside CI at the crossings that the specification's ranges also allow, on the schematic netlists (estimated wire loads), with a scratch configuration that holds these corners and the project's benches (`signoff sim` with `--samples 0`). The steering was run with its own `steering` bench, the gain cells with `gain_cells`, and the ladder, termination, cascode bias and buffer through the whole-LNA `ac` bench.

| crossing | process | VDD (V) | temperature (C) | R and C |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 | -30 | low |
| ss_hot_high | ss | 1.62 | 85 | high |
| ff_hot_lowv | ff | 1.62 | 85 | low |
| ff_cold_high | ff | 1.98 | -30 | high |
| tt_high, tt_low | tt | 1.80 | 25 | high, low |
| sf_25, fs_25 | sf, fs | 1.80 | 25 | typical |
| sf_cold | sf | 1.62 | -30 | typical |
| fs_hot | fs | 1.98 | 85 | typical |

## Steering

| crossing | IB0/ITAIL at VCTRL_MIN | IB1/ITAIL at VCTRL_MIN | top pair Vds min (V) | mirror error | IB0/ITAIL at VSS | VR2 monotonic |
|---|---|---|---|---|---|---|
| ss_cold_low | 0.992 | 0.0312 | 0.372 | 0.0095 | 1.01 | 1 |
| ff_hot_lowv | 1.01 | 0.06 | 0.344 | 0.0176 | 1.07 | 1 |
| ff_cold_high | 1.11 | 0.0184 | 0.47 | 0.0162 | 1.13 | 1 |
| ss_hot_high | 0.993 | 0.0582 | 0.41 | 0.0182 | 1.05 | 1 |
| tt_high | 1.05 | 0.0368 | 0.435 | 0.0162 | 1.09 | 1 |
| tt_low | 1.05 | 0.0376 | 0.435 | 0.0162 | 1.09 | 1 |
| sf_25 | 1.06 | 0.0397 | 0.324 | 0.0138 | 1.11 | 1 |
| fs_25 | 1.04 | 0.0348 | 0.545 | 0.0198 | 1.07 | 1 |
| sf_cold | 1.02 | 0.0341 | 0.228 | 0.00851 | 1.05 | 1 |
| fs_hot | 1.07 | 0.0437 | 0.649 | 0.0428 | 1.12 | 1 |

The steering works at every crossing. The top pair keeps 0.23 V or more (sf_cold), and the mirrors stay within 4.3 % (fs_hot) of their inputs, against 5 %.

## Whole LNA and gain cells

Rerun after the cascode clamp, the 58 ohm termination, the 16 nH coil and the new gain cells of this revision. The whole-LNA `ac` bench now runs on the extracted core, as in CI (without `--schematic`), and sweeps VCTRL from VSS to VDD; the gain cells and the off cascodes run on the schematic (`gain_cells`, `cascode_off`).

| crossing | gain at VCTRL_MIN, 470 / 770 MHz (dB) | highest gain from 0.80 VDD to VDD, 770 MHz (dB) | worst S11 (dB) | least input margin (V) | worst cell ratio | largest hold-off share | off cascode overdrive (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 23.46 / 21.44 | -33.36 | -11.90 | 0.193 | 1.10 | 3.1e-09 | -0.276 |
| ss_hot_high | 23.26 / 20.45 | -27.93 | -11.26 | 0.084 | 1.07 | 0.088 | -0.236 |
| ff_hot_lowv | 18.38 / 16.69 | -31.01 | -11.95 | 0.203 | 1.25 | 0.0082 | -0.447 |
| ff_cold_high | 28.36 / 26.27 | -29.25 | -11.18 | 0.215 | 1.04 | 2.8e-08 | -0.315 |
| tt_high | 25.76 / 23.22 | -29.57 | -11.29 | 0.200 | 1.07 | 3.0e-06 | -0.229 |
| tt_low | 22.18 / 20.30 | -34.04 | -11.92 | 0.212 | 1.08 | 3.0e-06 | -0.244 |
| sf_25 | 24.37 / 22.30 | -31.73 | -11.99 | 0.200 | 0.912 | 8.5e-06 | -0.290 |
| fs_25 | 24.09 / 21.70 | -31.67 | -12.05 | 0.210 | 1.17 | 1.1e-06 | -0.445 |
| sf_cold | 25.42 / 23.38 | -30.64 | -12.08 | 0.176 | 0.879 | 3.5e-08 | -0.303 |
| fs_hot | 22.84 / 20.41 | -27.51 | -11.94 | 0.207 | 3.4e-05 | 1.0 | -0.517 |

The gain at VCTRL_MAX at ss_hot_high, which read -25.43 dB before the clamp, now reads -27.93 dB. The cell ratios at ff_hot_lowv (1.25), sf_cold (0.879) and fs_hot (3.4e-05, where cell 1 is held) are outside 0.9 to 1.1, as in the earlier run; the locked-corner rows judge the ratio at their four corners only. Two crossings miss a row and stand in `signoff/pending`:

- **ss_hot_high**: the clamp lowers VCAS to 1.16 V there, against 1.31 V with the replica alone. The hold-offs' constant sinks (0.42/8 um on VCAS) weaken with it, so the cell 0 hold-off takes 8.8 % of IB0 at 0.60 VDD against 5 %, and the input devices keep 0.084 V above saturation against 0.1 V. The mend is a sink bias that does not follow VCAS, in the gain cells, which the next layout revision redraws.
- **fs_hot**: with fast pfets at 85 C and 1.98 V, the output mirrors of IB0 and IB1 leak about 1 uA (1 % of the tail) when their pairs carry nothing, because the follower holds a mirror's gate only about 0.45 V below VDD. The cell 0 hold-off sinks all of IB0 from 0.625 VDD up, as it must for the gain at VCTRL_MAX, but the hold-off row counts such a cell as one that still carries 1 % of the tail, so it reads 1.0 against 0.05. Cell 1's hold-off is now too weak to sink the leak, so cell 1 carries about 0.1 mA at VCTRL_MAX and the gain there reads -27.51 dB, 0.5 dB inside the limit. The mend is a weak pull-up on each mirror gate, or a follower of nfet_01v8 whose larger shift turns the mirror fully off.

S11 holds at -10.34 dB or better at the four locked corners with the coil 10 % either way (14.4 and 17.6 nH, extracted core, every step from VSS to VDD; a scratch copy of the `ac` sweep with the coil as a parameter).
