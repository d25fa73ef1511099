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

| crossing | gain at VCTRL_MIN, 470 / 770 MHz (dB) | gain at VCTRL_MAX, 770 MHz (dB) | worst S11 (dB) | least input margin (V) | worst cell ratio | largest hold-off share |
|---|---|---|---|---|---|---|
| ss_cold_low | 23.59 / 21.99 | -34.26 | -12.34 | 0.193 | 1.1 | 3.13e-09 |
| ff_hot_lowv | 18.14 / 16.94 | -33.55 | -12.63 | 0.209 | 1.26 | 0.0097 |
| ff_cold_high | 28.23 / 26.70 | -28.76 | -13.34 | 0.215 | 1.04 | 2.84e-08 |
| ss_hot_high | 20.12 / 16.82 | -25.43 | -13.48 | 0.205 | 1.08 | 0.00332 |
| tt_high | 26.05 / 24.00 | -30.70 | -13.49 | 0.201 | 1.07 | 2.96e-06 |
| tt_low | 22.22 / 20.79 | -34.24 | -12.46 | 0.212 | 1.08 | 2.98e-06 |
| sf_25 | 24.52 / 22.96 | -32.09 | -13.22 | 0.2 | 0.912 | 8.47e-06 |
| fs_25 | 24.19 / 22.29 | -32.65 | -13.30 | 0.213 | 1.17 | 1.08e-06 |
| sf_cold | 25.53 / 23.98 | -31.43 | -13.22 | 0.176 | 0.879 | 3.49e-08 |
| fs_hot | 22.80 / 20.76 | -33.21 | -13.28 | 0.234 | 1.62e-05 | 1 |

These runs were made on the schematic netlists after the attenuator of pairs 2 and 3 went to 0.64 and the hold-offs of cells 2 and 3 were removed, with the coil at 20 nH. An earlier run with the 0.56 attenuator also missed the gain at VCTRL_MAX at ff_hot_lowv (-27.10 dB) and the hold-off share there (5.4 %); both are met now. Two crossings still miss a row:

- **ss_hot_high**: the gain at VCTRL_MAX reads -25.43 dB against the specification's -27 dB. The hot corner widens the pairs by about 1.36, so pair 3 still leaves cell 2 several percent of the tail at VCTRL_MAX, and its tap is 19 dB above tap 3. The high resistors then add the 4 to 5 dB of load gain that the locked hot corner (resistors low) does not have. The mend is narrower pairs 2 and 3 at the hot end, either a pair whose width is set by a resistor ratio rather than kT/q, or VR3 about 0.01 VDD lower together with a larger attenuator gain, and it changes the law. It is not made in this revision, and the case stands in `signoff/pending`.
- **fs_hot**: with fast pfets at 85 C and 1.98 V, the output mirrors of IB0 and IB1 leak about 1 uA (1 % of the tail) when their pairs carry nothing, because the follower holds a mirror's gate only about 0.45 V below VDD. The cell 0 hold-off sinks all of IB0 from 0.625 VDD up and the cell 1 hold-off all of IB1 at VCTRL_MAX, as they must for the gain at VCTRL_MAX (-33.21 dB there), but the hold-off row counts such a cell as one that still carries 1 % of the tail, so it reads 1.0 against 0.05. The mend is a weak pull-up on each mirror gate, or a follower of nfet_01v8 whose larger shift turns the mirror fully off. It stands in `signoff/pending`.

The other crossings meet every row that their benches print. S11 is -12.3 dB or better everywhere, the gain at VCTRL_MIN is 16.8 dB or more, and every input device keeps 0.18 V or more above saturation.
