# Gain law calculation

The switch points, the transition width of the steering pairs, the ladder steps and the action of the trim code were chosen with `make law` (scripts/law_report.tcl on scripts/law.tcl) before the steering was sized. These are the equations that the real-number model is to carry.

## Equations

Pair k splits its incoming current with a logistic share on its VCTRL side, s = 1 / (1 + exp(-(VCTRL - VRk) / w)), where w = n kT/q / VDD with n = 1.35 for the pairs. With reference-leg degeneration the share solves VCTRL - VRk = w ln(s / (1 - s)) + (1 - s) D, where D is the drop across the reference resistor at the full incoming current. The VCTRL legs carry no resistor, so the stacked pairs see no extra drop from the later pairs' current. Cell k carries 15 mA times its share, and its gm follows the EKV interpolation gm = I / (n Ut (0.5 + sqrt(0.25 + I/Ispec))). The cell parameters were fitted by hand to one DC sweep of the schematic's cell input devices at tt in ngspice (nfet_01v8, L = 0.15 um, drain at 0.35 V, a working deck that is not kept): n = 1.52, Ispec = 7 mA for cell 0 (1200 um) and 3.5 mA for cells 1 to 3 (600 um), scaled with mobility and the square of temperature. Tap k is the product of the ladder steps before it. The gain is the sum of tap times gm, in dB. The law error is the largest deviation of 17 gains from VCTRL_MIN to VCTRL_MAX from their least-squares line.

The corners are those of the specification. The cell mobility is 1.12 at ss_cold, 0.72 at ss_hot and 0.86 at ff_hot, relative to tt.

## Chosen values

| quantity | calculation | transistors |
|---|---|---|
| VR1, VR2 at code 4, VR3 | 0.428, 0.556, 0.688 VDD | 0.430, 0.566, 0.669 VDD |
| ladder steps T0 to T1, T1 to T2, T2 to T3 | 15.5, 18.2, 18.3 dB | the same MIM ratios |
| pairs | plain, no degeneration | plain nfet_01v8_lvt |
| trim action | VR2 alone, 0.004 VDD per code | the same |
| trim sensitivity | 0.74 dB of middle-gain bow per code | 0.75 dB per code |
| bow target (gains at 0.50, 0.60, 0.70 VDD) | -0.28 dB | 3.92 dB |

The transistor column differs where the circuit forced it. The 1 % rule at ss_hot holds VR3 lower, VR2 sits two codes up so that code 4 gives the straightest transistor law at tt, and the trim program (scripts/trim.tcl) carries the bow target and sensitivity of the transistor code sweep at tt. doc/notes/law-error.md has the transistor figures.

## Results of the calculation

| corner | w (VDD) | cell 0 share at VCTRL_MIN | cell 2 share at VCTRL_MAX | law error (dB) | span (dB) |
|---|---|---|---|---|---|
| tt | 0.0193 | 0.810 | 0.0030 | 1.36 | 52.8 |
| ss_cold | 0.0175 | 0.833 | 0.0016 | 1.63 | 53.3 |
| ss_hot | 0.0257 | 0.748 | 0.0127 | 1.62 | 51.0 |
| ff_hot | 0.0210 | 0.791 | 0.0049 | 1.14 | 52.4 |

With equal 17.5 dB steps the best placement left about 2.2 dB at the worst corner, so the ladder steps are unequal. Degeneration in the reference legs made the law worse at its own best placement (1.91 dB plain, 2.59 dB with a drop of 0.02 VDD, 3.16 dB with 0.04 VDD, each counting the end rules), because it broadens the transition on one side only and shifts the switch point with the current. Wider pairs did no better once the end rules were held (2.07 dB with n = 1.6, 2.87 dB with n = 1.9). The pairs are therefore plain, and their drift with temperature is carried in the budget.

Three gains at 0.50, 0.60 and 0.70 VDD see the bow of the middle gain against the chord. Moving VR2 changes that bow by 0.74 dB per code, while moving VR1 and VR3 apart moves it by only 0.10 dB per code, so the code moves VR2. In 200 mismatch samples (switch-point offsets of 2 mV and cell gain offsets of 0.5 dB, one sigma) the trim left the mean law error at 1.60 dB and the worst at 2.40 dB, the same as before trim. Cell gain mismatch moves the three gains together and hardly changes the bow, so the trim corrects the systematic bow of the transistor circuit rather than random mismatch.
