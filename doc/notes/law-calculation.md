# Gain law calculation

The switch points, the transition widths, the ladder steps, the head boost and the trim action are chosen with `make law` (scripts/law_report.tcl on scripts/law.tcl). These are the equations that the real-number model is to carry.

## Equations

The steering is a stack of pairs. Pair k passes the share s = 1 / (1 + exp(-a (VCTRL - VRk) / w)) of its incoming current on to the next pair and sends the rest to the cell that its reference side feeds. The control side of the last pair feeds cell 3. Here w is the natural transition width of a plain pair as a fraction of VDD and a is the gain of the attenuator in front of the pair (1 for the head pairs, 0.64 for pairs 2 and 3). A boost pair adds b (1 - logistic((VCTRL - VR0) / w)) of the tail into cell 0. Cell k carries 15 mA times its share, and its gm follows the EKV interpolation gm = I / (n Ut (0.5 + sqrt(0.25 + I/Ispec))) with n = 1.52 and Ispec of 7 mA for cell 0 and 3.5 mA for cells 1 to 3 at tt, scaled with mobility and the square of temperature. Tap k is the product of the ladder steps before it, and the gain is 20 log of the sum of tap times gm. The law error is the largest deviation of 17 gains from VCTRL_MIN to VCTRL_MAX from their least-squares line.

The real-number model in `model/` carries these equations with three changes that its agreement with the transistors needed (doc/notes/model-agreement.md): the two head pairs have a width each, each cell's gain is complex and includes the input device's gate-drain feedforward through the cascode's pole, and the hold-offs of cells 0 and 1 take their cell's current near the top of the range. Its parameters are fitted to block runs at each corner by the `model` bench rather than set by hand.

The width w is taken from the transistors rather than from n kT/q: a logistic fit of the steering bench's IBk/ITAIL over 17 points gives 0.0224 VDD at tt, 0.0223 at ss_cold, 0.0304 at ss_hot and 0.0229 at ff_hot for the head pairs (nfet_01v8_lvt 1600/0.5 at 100 uA), and about 1/0.53 of that for pairs 2 and 3 behind the attenuator. The fit residual is 0.5 to 2.5 % of the tail.

## Results

`make law` prints, for the design point (VR1a 0.424, VR1b 0.440, VR0 0.460, VR2 0.545 and VR3 0.664 VDD seen from VCTRL, pairs 2 and 3 behind a 0.64 attenuator, boost 0.09 of the tail, steps 16.3, 22.2 and 19.0 dB), the law error at code 4 before mismatch:

| structure | tt | ss_cold | ss_hot | ff_hot | cell 0 / cell 1 at VCTRL_MIN, ss_hot |
|---|---|---|---|---|---|
| design: two head pairs, boost, attenuated pairs 2 and 3 | 2.88 | 2.98 | 3.39 | 2.85 | 15.2 / 1.0 mA |
| first cut: three plain pairs, no boost | 2.31 | 2.24 | 3.02 | 2.31 | 10.9 / 4.1 mA |
| one head pair, boost, attenuated pairs 2 and 3 | 1.52 | 1.60 | 1.82 | 1.48 | 12.3 / 3.7 mA |
| two head pairs, no boost | 2.79 | 2.88 | 3.29 | 2.76 | 14.0 / 1.0 mA |
| design with the width held at its tt value | 2.88 | 2.99 | 2.87 | 2.80 | 15.7 / 0.5 mA |

The transistors read 2.75 dB at tt, 2.74 at ss_cold, 2.74 at ss_hot and 2.57 at ff_hot at code 4 with VR2 one divider unit lower, and 2.69 dB at tt at the placed VR2 (a 17-point AC deck of the whole LNA, schematic netlists, no mismatch), so the calculation is about 0.2 dB pessimistic at tt and about 0.6 dB at ss_hot, where it widens pairs 2 and 3 with temperature more than the attenuated transistors do. The attenuator in front of pairs 2 and 3 removes the staircase of the first cut, and it costs no headroom because the attenuated control sits between VCTRL and a divider tap at 0.62 VDD. Its gain of 0.64 was set by the gain at VCTRL_MAX at ss_hot: with 0.56, pair 2 left cell 1 about 1.3 % of the tail at VCTRL_MAX at 85 C, and cell 1's tap is 41 dB above tap 3, so the gain there read -26.3 dB. The second head pair sharpens the turn-on of cell 1 (its share goes as the square of one logistic), so cell 1 stays near 1 mA at VCTRL_MIN at ss_hot while cell 0's share is still falling.

## Joint optimum with the noise figure

The noise figure wants cell 0 at about 14.5 mA or more and cell 1 at 1.5 mA or less at VCTRL_MIN at ss_hot. Moving the head (both head pairs and the boost) trades one against the other in the calculation:

| head shift (VDD) | worst law error (dB) | cell 0 (mA) | cell 1 (mA) |
|---|---|---|---|
| -0.040 | 1.82 | 11.2 | 4.5 |
| -0.030 | 1.58 | 12.5 | 3.3 |
| -0.020 | 1.63 | 13.7 | 2.3 |
| -0.010 | 2.49 | 14.6 | 1.5 |
| 0.000 | 3.39 | 15.2 | 1.0 |
| 0.010 | 4.32 | 15.6 | 0.6 |

Where the noise demand is just met (-0.010 VDD) the calculation gives 2.5 dB. The law row can be met only about 0.02 VDD lower, with cell 0 near 13.7 mA and cell 1 near 2.3 mA, which costs about 0.15 dB of noise figure at ss_hot by the noise bench's own shares (cell 1's part rises with its current and cell 0's with the inverse of its gm). The transistor search (doc/notes/law-error.md) did not confirm that the lower head helps: there the head 0.005 to 0.01 VDD lower read 0.6 to 1.0 dB worse, because the transistor law at VCTRL_MIN is flatter than the logistic head predicts. On the transistors the two rows therefore meet about 0.7 dB above the law limit with the noise figure at its best.

The gain at VCTRL_MIN sits 1.8 to 2.8 dB below the fitted line in every transistor run that meets the noise demand. Cell 0 near its full current cannot fall fast enough with a pair of natural width, and the supply limit caps the boost at about 10 % of the tail. The levers left are a head sharper than n kT/q (a resistor-ratio preamplifier ahead of the head pairs, with the stack reordered for headroom) and current steering at cell 0's cascode, which lowers the gain at full input-device current.

## Trim

The code moves VR2 by half a divider unit, 0.0031 VDD seen from VCTRL. The calculation moves the bow of the three tester gains by 0.19 dB per code, the transistors by 0.178 dB per code (a code sweep at tt, which scripts/trim.tcl carries with its straightest point at a bow of 0), and the law error changes by at most 0.2 dB over codes 2 to 7 at tt. The trim therefore corrects a systematic bow of the middle of the law and cannot reach the head.

## The floor of the law with the noise demand met

Three things keep the law above 2 dB once cell 0 must carry about 14.5 mA at VCTRL_MIN:

- The head. A cell near its full current sits at the foot of a logistic, where its share changes slowly: at 90 % of full current and a width of n kT/q (0.0186 VDD at tt) its gain falls 20 log10(e) x 0.1 / 0.0186 = 47 dB per VDD, 0.47 dB per 0.01 VDD, while the law needs the mean fall of the whole range, 53.8 dB over 0.40 VDD or 1.35 dB per 0.01 VDD at tt on the extracted core (the `law_fine` sweep of this revision's sign-off run). A boost or a steering at the cascode that is nearly full at VCTRL_MIN starts from the same foot. A head 1.5 times sharper than n kT/q, made by an ideal level shift to measure the lever, was reported at 1.97 dB at tt and 2.21 dB at ss_hot on the transistors.
- The widths. Pairs 2 and 3 widen with kT/q while their spacing follows VDD, so one placement cannot be straight at both ends of the temperature range.
- The tester. Three gains at 0.50, 0.60 and 0.70 VDD see the middle of the law and neither the head nor the top, so the trim corrects a bow of the middle and nothing else.

Mismatch adds to this floor. In this revision's sign-off run the law error after trim spans 2.36 to 2.89 dB at tt, 2.51 to 3.64 at ss_cold, 2.46 to 2.96 at ss_hot and 2.95 to 3.53 at ff_hot over ten samples, against 2.40 to 3.46 dB before trim over all corners, and the held code saturates at 7 in 1 of 10 samples.

Reproduced here: the foot's 0.47 dB per 0.01 VDD (by the arithmetic above) and the mean fall of 1.35 dB per 0.01 VDD (from the run). Not reproduced: the 1.97 and 2.21 dB of the sharper head, which needs the ideal level shift that the transistor study used, and the earlier mismatch figures (0.05 to 0.9 dB added, code 7 in 4 of 10 samples at ss_cold), which the cascode clamp and cell 1's weaker hold-off of this revision have since changed.
