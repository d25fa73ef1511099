# Noise figure above 6 dB at ss_hot

The first integration of the whole LNA gave a noise figure of 6.53 dB at tt (`noise` bench, schematic), against the 6 dB limit and the 4.5 dB stretch bar. The steering was a scratch stand-in (logistic currents into pfet mirrors) while its schematic was being drawn, so these figures come from that integration and not from the final netlist.

## Cause

The per-device noise of the `noise` bench at 770 MHz (ngspice `noise` with a summary, squared densities) showed the shares of the output noise at ss_hot as: cell 0 input device 39 %, termination 30 %, cell 1 input device 10 %, buffer pair 12 %, R_L 3 %. Cell 0 alone is 1.3 times the termination, where the budget had 0.7. Its gm is 0.13 S at 600 um instead of the planned 0.2 S, and the kit's short-channel noise and flicker terms (flicker is still 20 % of the channel noise at 770 MHz) raise its share further. Cell 1, at about 18 % of the tail at VCTRL_MIN, adds noise that the ladder does not attenuate.

## Attempts

| attempt | change | NF tt (dB) | NF ss_hot (dB) | side effect |
|---|---|---|---|---|
| 1 | cell 0 input and cascode 600 um | 6.53 | not run | none |
| 2 | cell 0 1200 um (replica 8 um) | 5.97 | 7.61 | S11 -13.9 dB at tt |
| 3 | cell 0 1800 um | 5.86 | 7.54 | S11 -11.2 dB at tt |
| 4 | cell 0 1200 um, cell 1 150 um | 5.96 | not run | none |
| 5 | cell 0 1200 um, buffer loads doubled | 5.94 | 7.54 | gain_min_770 -26.3 dB at tt, a miss |

Attempt 2 is kept. Width beyond 1200 um buys little noise for much input capacitance, a narrower cell 1 does not lower its noise at the same current, and a hotter buffer costs the minimum-gain row. The row stays open at ss_hot. The levers left are the current of cell 0 (the supply limit leaves about 1.5 mA), a smaller share for cell 1 at VCTRL_MIN (which costs law error), and a cell 0 whose gm/Id is higher at the same current.
