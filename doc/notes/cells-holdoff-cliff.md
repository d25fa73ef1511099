# Cell 1's hold-off switched on at the end of the range

At ss_hot cell 1's hold-off engaged between 0.795 and 0.800 VDD. Cell 1 still carried about 1 % of the tail there (IB1 0.72 uA at 0.80 VDD), and its tap is 41 dB above tap 3, so it set as much of the gain as cell 2. The hold device took twice the net current of its diode, tens of microamperes against IB1's fraction of one, and cell 1 fell from 148 uA to 23 uA in one 0.005 VDD step: the gain fell 2.98 dB there against 0.6 to 0.9 dB per step elsewhere, then rose 0.12 dB (schematic core; 1.97 dB in one step on the extracted core in the first `law_fine` runs, slope ratio 2.13 against 2).

The hold-off share row (at most 5 % of IBk while the cell carries 1 % of the tail or more) forbids cell 1's hold-off from acting before IB1 falls below 1 % of the tail, which at ss_hot is 0.787 VDD. A hold-off that engages gradually well inside the range would break that row at the hot corners, so the fix lets cell 1 fade on its own steering tail instead.

## Fix

M_HOLD1 is 0.42/8 um against the 1/0.15 um diode of its node, 1/127 of the net current, so it takes 0.2 uA at most. IB1 falls exponentially past pair 2's switch point and the hold-off only completes the job once IB1 is below about 0.05 % of the tail, beyond VCTRL_MAX at the hot corners, where it holds T1 at VSS. Without cell 1's hold-off the gain at VCTRL_MAX reads -30.8 dB at ss_hot and -30.9 dB at worst over ten ss_cold samples on the schematic (scratch decks), so cell 1 does not need a hold-off for the gain floor.

With this hold-off the largest fall over 0.01 VDD against the mean fall from VCTRL_MIN to VCTRL_MAX is 1.77 at tt, 1.92 at ss_cold, 1.56 at ss_hot and 1.64 at ff_hot on the extracted core, against 2, and the hold-off share stays at 0.0043 at worst (the sign-off run of this revision).

The `law_fine` rise row is not met: 0.103 dB at tt and 0.135 dB at ss_cold against 0.1 dB. At tt the gain falls to -33.21 dB at 0.885 VDD and rises 0.10 dB to VDD, because the steering's tail grows by a few percent as VCTRL rises and cell 3's current with it. At ss_cold the gain rises 0.13 dB between 0.305 and 0.395 VDD, below VCTRL_MIN, where pair 1 starts to hand current to cell 1 while cell 0's current is still constant. Recorded attempts:

| attempt | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| strong hold-off of cell 1 (as landed, 2/0.15 um) | 0.076 | 0.161 | 0.017 (with the 2 dB cliff) | 0.010 | `law_fine` on the extracted core before this revision |
| weak hold-off, 0.42/8 um (kept) | 0.103 | 0.135 | 0.021 | 0.011 | the sign-off run of this revision, extracted core |
| hold-off twice as strong, 0.42/4 um | 0.252 | 0.130 | 0.108 | | `signoff sim ... law_fine --schematic` |

Neither end is set by a hold-off. The top needs a steering tail that does not grow with VCTRL, and the head a steering that hands over to cell 1 without the small rise, both in the drawn steering, which the next layout revision redraws. The row stands in `signoff/pending`.
