# Gain-law error above 2 dB on the transistors

The `trim` bench reads 2.4 to 4.0 dB of law error after trim over ten mismatch samples at each corner, against the 2 dB limit, and 2.3 to 4.1 dB before trim. The law calculation (doc/notes/law-calculation.md) had predicted 1.4 to 1.6 dB of structural error before mismatch.

## Cause

The ends of the law are pinned by the two rules of the steering. Cell 0 must carry about 80 % of the tail at VCTRL_MIN, which holds VR1 at 0.430 VDD, and cell 2 must carry at most 1 % at VCTRL_MAX at every corner. The transistor pairs are wider than n kT/q with n = 1.35 at 85 C (40 to 48 mV per e-fold), so the 1 % rule at ss_hot holds VR3 at 0.669 VDD instead of the 0.688 VDD of the calculation. At tt cell 2 is then fully off above about 0.75 VDD and the gain is flat over the last 0.05 VDD, which bends the law at the low-gain end. The cell 1 hold-off, which is gated by IB3, takes up to 40 % of cell 1's current near 0.65 VDD and adds about 0.5 dB. Replica and pair mismatch spreads the error by about 1.2 dB between samples.

## Attempts

| attempt | change | law error, worst corner | run |
|---|---|---|---|
| 1 | switch points 0.4275, 0.55, 0.6825 VDD, equal 17.5 dB steps | 3.2 to 4.3 dB at tt | `trim` at tt with a bench stand-in for the steering (logistic currents into pfet mirrors) |
| 2 | ladder steps 15.5, 18.2, 18.3 dB from the calculation with the measured cell gm | 2.3 to 2.9 dB at tt | the same stand-in |
| 3 | steering schematic, VR1, VR2, VR3 at 0.430, 0.558, 0.669 VDD | 4.7 dB at ff_hot after trim, 4.3 dB before | `signoff run`, schematic |
| 4 | search of VR1 and VR2 with VR3 held by the 1 % rule, at code 4 without mismatch | 3.4 dB at best; VR3 at 0.701 VDD gives 2.7 dB but breaks the 1 % rule and leaves 0.7 dB on gain_min_770 at ss_cold | scratch runs of the four corners |
| 5 | VR2 moved up two codes so that code 4 is the straightest, trim constants taken from the transistor code sweep | 4.0 dB at ss_cold after trim, 4.1 dB before | `signoff sim ... trim` at the four corners |

Attempt 5 is kept. The row stays open. What is left to try is a steering whose transition width does not grow with temperature at the top pair (pair 3 alone may carry degeneration in both legs, since its VCTRL leg feeds no later pair), a cell 1 hold-off with a threshold instead of a ratio, and replicas drawn larger for matching.

## Second round: the steering redesigned

The steering was redrawn to the calculation of doc/notes/law-calculation.md: two stacked head pairs feeding cell 0, a boost pair of 0.09 of the tail into IB0 below VR0, pairs 2 and 3 behind a res_high_po attenuator (0.56 at first, 0.64 later) toward a 0.62 VDD tap, pfet_01v8 mirrors with an lvt follower level shift, and no 1 % rule at VCTRL_MAX. Each attempt below reads the untrimmed law at code 4 from a scratch 17-point AC deck of the whole LNA at each corner (schematic netlists), and cell 0 and cell 1's currents at VCTRL_MIN.

| attempt | change | law error tt / ss_cold / ss_hot / ff_hot (dB) | cell 0 / cell 1 at VCTRL_MIN, tt (mA) | run |
|---|---|---|---|---|
| 6 | placement from the calculation with n kT/q widths (VR1a 0.412, VR1b 0.424, VR0 0.480, VR2 0.552, VR3 0.680 VDD), steps 15.5, 18.2, 18.3 dB | 4.1 to 4.6 at tt after trim (two samples) | 15.1 / 1.3 | `signoff sim ... trim --corner tt --samples 2` |
| 7 | placement recalculated with widths fitted to the steering bench, steps 16.3, 22.2, 19.0 dB | 6.4 / 5.4 / 7.5 / 6.1, after trim; 3.3 / 3.7 / 2.3 / 2.5 with the hold-offs removed | 15.3 / 1.2 | `trim` at four corners, two samples; scratch deck without hold-offs |
| 8 | transistor search over the six divider taps, the attenuator ratio, the boost and the three shunt capacitors (about 40 points, hold-offs removed) | 2.93 / 2.94 / 2.74 / 2.37 before trim | 16.0 / 0.6 | scratch 17-point deck at four corners |

Attempt 8 was kept (VR1a 0.424, VR1b 0.440, VR0 0.460, VR2 0.576 and VR3 0.644 VDD at the pairs, steps 16.3, 22.2 and 19.0 dB). The hold-offs were removed in attempts 7 and 8 because the first cut's hold-offs take up to 40 % of a replica's current near the middle of the law, which the gain cells' own fix removes (doc/notes/cells-weak-sink-ratio.md). A search with the noise demand eased to cell 0 at 12 mA and cell 1 at 3 mA did no better (3.3 to 3.9 dB at its best points).

Every point that meets the noise demand leaves the gain at VCTRL_MIN 2.3 to 2.8 dB below the fitted line, and the middle of the law swings about 2 dB either way around the cell 1 region. Two later changes were made for other rows, and both moved the law. The gain cells' hold-offs became difference-gated (doc/notes/cells-holdoff-share.md), and the attenuator of pairs 2 and 3 went from 0.56 to 0.64 with VR2 at 0.545 and VR3 at 0.664 VDD seen from VCTRL, because with 0.56 the gain at VCTRL_MAX at ss_hot read -26.3 dB (doc/notes/law-calculation.md). With both, the untrimmed law at code 4 read 2.75, 2.74, 2.74 and 2.57 dB at tt, ss_cold, ss_hot and ff_hot (scratch 17-point deck, schematic, no mismatch). VR2 then moved one divider unit up so that the straightest codes sit near the middle of the range, and at tt code 4 reads 2.69 dB and code 6, the straightest, 2.67 dB. The row stays open with that figure before mismatch, as the joint optimum with the noise row on this structure; with mismatch the `trim` row of the sign-off run reads 2.52 to 2.86 dB after trim at tt, 2.49 to 3.65 dB at ss_cold, 2.27 to 2.98 dB at ss_hot and 2.31 to 2.62 dB at ff_hot over ten samples each, against 2.93, 4.26, 3.07 and 2.73 dB at worst before trim, and the held code made 8 of the 40 samples worse. The analysis and the levers left are in doc/notes/law-calculation.md.
