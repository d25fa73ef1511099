# Gain law calculation

The switch points, the transition width of the steering pairs, the ladder steps and the action of the trim code were chosen with `make law` (scripts/law_report.tcl on scripts/law.tcl) before the steering was sized. These are the equations that the real-number model is to carry.

## Equations

Pair k splits its incoming current with a logistic share on its VCTRL side, s = 1 / (1 + exp(-(VCTRL - VRk) / w)), where w = n kT/q / VDD with n = 1.35 for the pairs. With reference-leg degeneration the share solves VCTRL - VRk = w ln(s / (1 - s)) + (1 - s) D, where D is the drop across the reference resistor at the full incoming current. The VCTRL legs carry no resistor, so the stacked pairs see no extra drop from the later pairs' current. Cell k carries 15 mA times its share, and its gm follows the EKV interpolation gm = I / (n Ut (0.5 + sqrt(0.25 + I/Ispec))) with Ispec = 4 mA for cell 0 and 2 mA for cells 1 to 3 at 25 C, scaled with mobility and the square of temperature. Tap k is the product of the ladder steps before it. The gain is the sum of tap times gm, in dB. The law error is the largest deviation of 17 gains from VCTRL_MIN to VCTRL_MAX from their least-squares line.

The corners are those of the specification. The cell mobility is 1.12 at ss_cold, 0.72 at ss_hot and 0.86 at ff_hot, relative to tt.

## Chosen values

| quantity | value |
|---|---|
| VR1, VR2, VR3 at code 4 | 0.4275, 0.55, 0.6825 VDD |
| ladder steps T0 to T1, T1 to T2, T2 to T3 | 15.75, 17.0, 19.25 dB (52 dB) |
| pairs | plain, no degeneration |
| trim action | VR2 alone, 0.004 VDD per code, code 4 nominal |
| trim sensitivity | 0.655 dB of middle-gain bow per code |
| bow target (gains at 0.50, 0.60, 0.70 VDD) | -0.78 dB |

## Results of the calculation

| corner | w (VDD) | cell 0 share at VCTRL_MIN | cell 2 share at VCTRL_MAX | law error (dB) | span (dB) |
|---|---|---|---|---|---|
| tt | 0.0193 | 0.806 | 0.0022 | 1.33 | 53.1 |
| ss_cold | 0.0175 | 0.828 | 0.0012 | 1.63 | 53.5 |
| ss_hot | 0.0257 | 0.744 | 0.0103 | 1.63 | 51.0 |
| ff_hot | 0.0210 | 0.787 | 0.0037 | 1.09 | 52.6 |

With equal 17.5 dB steps the best placement left 2.2 dB at the worst corner, so the ladder steps are unequal. Degeneration in the reference legs made the law worse at its own best placement (1.66 dB plain, 2.26 dB with a drop of 0.02 VDD, 3.14 dB with 0.04 VDD), because it broadens the transition only on one side and shifts the switch point with the current. The pairs are therefore plain, and their drift with temperature is carried in the budget. The worst corners are ss_cold, where the transitions are narrowest and the law scallops, and ss_hot, where cell 2 keeps 1 % at VCTRL_MAX.

Three gains at 0.50, 0.60 and 0.70 VDD see the bow of the middle gain against the chord. Moving VR2 changes that bow by 0.655 dB per code, while moving VR1 and VR3 apart moves it by only 0.095 dB per code, so the code moves VR2. In 200 mismatch samples (switch-point offsets of 2 mV and cell gain offsets of 0.5 dB, one sigma) the trim left the mean law error at 1.59 dB and the worst at 2.52 dB, the same as before trim. Cell gain mismatch moves the three gains together and hardly changes the bow, so the trim corrects the systematic bow of the transistor circuit rather than random mismatch. The structural error leaves about 0.4 dB of the 2 dB limit for mismatch and for the difference between these equations and the transistors.
