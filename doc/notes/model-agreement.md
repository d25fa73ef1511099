# Model against the transistors

The real-number model (`model/`) takes its parameters from the block runs of the `model` bench (scripts/model_bench.tcl) and must stay within 1 dB of the whole LNA's transistors at 17 VCTRL steps and codes 0, 4 and 7 at 770 MHz. Its first fit read 12.4 dB at tt, and three causes had to be found before it came within the limit.

## Causes

The mirrors' leakage floor entered the pair fits. Below about 1 % of the tail each output mirror still passes about 0.04 uA, so the ratio IB3 / (IB2 + IB3) reads 0.5 at the bottom of the range, where pair 3 carries nothing. The logit fit of pair 3 then gave a width of 0.080 VDD against the 0.034 VDD of its transition, and the head fit collapsed its two pairs onto one switch point with twice the width. Points whose incoming current is under 5 % of the tail are now left out, and the two head pairs have a width each.

The mirrors' spread entered the head. The four output mirrors deliver 104 to 108 uA of the 106.7 uA mean, so the head's pass share taken as (IB1 + IB2 + IB3) over that mean left 2.6 % in cell 0 at 0.55 VDD, where the transistors carry 1.2 %. Cell 0 is 16 dB above tap 1, so the model read 3 to 5 dB high between 0.50 and 0.60 VDD. The pass share is now taken from cell 0's fraction of the local total, after the boost is fitted with an offset that absorbs the spread.

The cell's gain is not a magnitude with one phase. At 1404 um the input device's gate-drain capacitance passes about 2 mS at 770 MHz, far more than its gm below a few uA, and the cascode passes that feedforward only as its own gm allows. The cell's gain therefore turns through about 135 degrees between 0.5 and 110 uA, and where two cells share the tail their outputs do not add in phase. The cell is now A = off + c g (j feed - g) / (g + j pole), with g the EKV interpolation softened at high current, fitted to the complex gain at eight currents (residual 2 to 3 %). The hold-offs of cells 0 and 1 are in the model too, with their sink and the softness of their knee fitted to a sweep of the blocking current. Without them the model leaves cell 0 on at 0.80 VDD and reads 3 dB high, and the knee matters because cell 1's hold-off engages right at VCTRL_MAX at ss_hot.

The remaining error comes from the steering fit. With the measured IBk in place of the fitted shares, the block model agrees with the transistors within 0.45 dB at every step at tt and ss_hot.

## Record

Runs of the `model` bench at one corner (`signoff sim signoff/noon_ladder.toml model --corner CORNER`, schematic netlists, no mismatch), worst of codes 0, 4 and 7. The second row re-fitted the block runs of the first at tt without simulating again; the others are runs of their own.

| revision | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| logistic pairs, EKV magnitude with one phase | 12.36 | | | |
| leakage floor left out, head with one width | 3.84 | | | |
| complex cell fit, hold-offs with a hard knee, their sink from the half-current crossing | 0.82 | 0.67 | 3.39 | 0.78 |
| pair fits on the tail side, hold-off knee fitted | 0.76 | 0.80 | 0.92 | 0.78 |

The noise figure of the model at VCTRL_MIN, from noise contributions taken at 0.45 VDD, reads 4.81, 4.09, 6.40 and 5.97 dB against 4.95, 4.02, 6.33 and 6.25 dB on the transistors (tt, ss_cold, ss_hot, ff_hot, code 4, schematic). Its input P1dB at VCTRL_MAX, from cell 0's gain against its T0 swing, reads 5.1, 6.0, 4.1 and 3.2 dBm against 4.9, above 5, 4.4 and 3.1 dBm. The first compression fit drove T0 from 10 mV, where the transient's own error at ss_hot made cell 0's gain 80 % too large and the model's P1dB read -8.6 dBm, so the sweep now starts at 0.1 V.
