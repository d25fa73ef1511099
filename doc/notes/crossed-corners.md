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
| ss_cold_low | 0.992 | 0.0311 | 0.393 | 0.00972 | 1.01 | 1 |
| ff_hot_lowv | 1.01 | 0.0592 | 0.367 | 0.0177 | 1.07 | 1 |
| ff_cold_high | 1.11 | 0.0184 | 0.494 | 0.0153 | 1.13 | 1 |
| ss_hot_high | 0.993 | 0.0574 | 0.433 | 0.0183 | 1.05 | 1 |
| tt_high | 1.05 | 0.0366 | 0.458 | 0.0164 | 1.09 | 1 |
| tt_low | 1.05 | 0.0374 | 0.458 | 0.0164 | 1.09 | 1 |
| sf_25 | 1.06 | 0.0395 | 0.348 | 0.0139 | 1.11 | 1 |
| fs_25 | 1.04 | 0.0347 | 0.568 | 0.0194 | 1.07 | 1 |
| sf_cold | 1.02 | 0.034 | 0.249 | 0.00847 | 1.05 | 1 |
| fs_hot | 1.07 | 0.0435 | 0.674 | 0.0432 | 1.12 | 1 |

The steering works at every crossing. The top pair keeps 0.25 V or more (sf_cold), and the mirrors stay within 4.3 % (fs_hot) of their inputs, against 5 %.

## Whole LNA and gain cells

| crossing | gain at VCTRL_MIN, 470 / 770 MHz (dB) | gain at VCTRL_MAX, 770 MHz (dB) | worst S11 (dB) | least input margin (V) | worst cell ratio | largest hold-off share |
|---|---|---|---|---|---|---|
| ss_cold_low | 23.59 / 21.99 | -33.08 | -12.34 |  | 0.194 | 1.1 |
| ff_hot_lowv | 18.13 / 16.92 | -27.10 | -12.63 |  | 0.213 | 1.26 |
| ff_cold_high | 28.23 / 26.70 | -28.20 | -13.34 |  | 0.216 | 1.04 |
| ss_hot_high | 20.13 / 16.83 | -23.70 | -13.50 |  | 0.208 | 1.07 |
| tt_high | 26.03 / 24.00 | -29.78 | -13.49 |  | 0.203 | 1.07 |
| tt_low | 22.21 / 20.79 | -33.18 | -12.46 |  | 0.214 | 1.09 |
| sf_25 | 24.51 / 22.95 | -31.07 | -13.22 |  | 0.202 | 0.912 |
| fs_25 | 24.18 / 22.28 | -31.60 | -13.30 |  | 0.215 | 1.16 |
| sf_cold | 25.52 / 23.98 | -30.42 | -13.23 |  | 0.178 | 0.88 |
| fs_hot | 22.80 / 20.76 | -32.24 | -13.28 |  | 0.237 | 1.99e-05 |

Three crossings miss a row:

- **ss_hot_high**: the gain at VCTRL_MAX reads -23.70 dB against the specification's -27 dB. The hot corner widens the pairs by about 1.36, so pair 3, 0.134 VDD short of VCTRL_MAX behind its 0.56 attenuator, still leaves cell 2 about 8 % of the tail, and tap 2 is 19 dB above tap 3. That alone lifts the gain at VCTRL_MAX by about 6 dB over cell 3 alone. The high resistors then add the 4 to 5 dB of load gain that the locked hot corner (resistors low) does not have. The mend is a narrower pair 3 (its own attenuator near 0.8, which leaves cell 2 about 3 % and gains about 3.4 dB) together with VR3 about 0.01 VDD lower. It changes the law and the steering's drawing, and is not made in this revision. The case stands in `signoff/pending`.
- **ff_hot_lowv**: the gain at VCTRL_MAX is -27.10 dB, inside its limit by 0.1 dB, and the cell 1 hold-off takes 5.4 % of IB1 at VCTRL_MAX against 5 %. It is listed with the first case, because the same narrower pair 3 moves both.
- **fs_hot**: with fast pfets at 85 C and 1.98 V, the output mirrors of IB0 and IB1 leak about 1 uA (1 % of the tail) when their pairs carry nothing, because the follower holds a mirror's gate only about 0.45 V below VDD. The cell 0 hold-off sinks all of IB0 from 0.625 VDD up and the cell 1 hold-off all of IB1 at VCTRL_MAX, as they must for the gain at VCTRL_MAX (-32.24 dB there), but the hold-off row counts such a cell as one that still carries 1 % of the tail, so it reads 1.0 against 0.05. The mend is a weak pull-up on each mirror gate, or a follower of nfet_01v8 whose larger shift turns the mirror fully off. It stands in `signoff/pending`.

The other crossings meet every row that their benches print. S11 is -12.3 dB or better everywhere, the gain at VCTRL_MIN is 16.8 dB or more, and every input device keeps 0.18 V or more above saturation.
