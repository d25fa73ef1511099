# Tail headroom of the first pair at ss_cold

With pairs of nfet_01v8_lvt at W = 200 um, L = 0.5 um, the tail node sat at 0.125 V at ss_cold with VCTRL at 0.40 VDD. The tail mirror (nfet_01v8 20/1, fixed by the reference diode) then delivered about 83 % of ITAIL, and IB0/ITAIL read 0.67 against the 0.75 floor. The headroom budget assumed a pair gate-source voltage of at most 0.45 V there, but nfet_01v8_lvt needs 0.50 to 0.58 V at 80 uA at ss_cold for W/L from 400 to 3200, because its threshold at the slow corner and -30 C is near 0.55 V. Each doubling of the width gains only about 25 mV.

The first pair is now W = 1600 um (nf = 160) and VR1 moved up to 0.430 VDD (108 of 251 units). The tail node then sits at 0.19 V at ss_cold (about 91 % of ITAIL), and IB0/ITAIL at 0.40 VDD reads 0.779 (ss_cold), 0.752 (ss_hot), 0.826 (tt) and 0.847 (ff_hot). The low end at ss_hot and the high end at ff_hot are within 0.003 of the 0.75 to 0.85 window, so this end of the law has no room for mismatch. A 500 ohm degeneration resistor in the reference leg of pair 1, with VR1 raised to keep the split, gave 0.825 to 0.946 and did not narrow the spread, because the I·R term does not scale with VDD while the control range does.
