# Cell 0 recovery when VCTRL falls from VDD to VSS

At VCTRL = VDD cell 0's hold-off holds T0 at VSS. When VCTRL then falls to VSS, T0 must be recharged to its bias through C_IN's 80 pF, and IB0 alone (about 110 uA) needs 0.6 us to slew it and several tenths of a microsecond more to settle through R_ISO0 and the replica. The present circuit without a recharge path read 15.0 mA of supply current and an output 5.8 dB under its settled value at the end of a 1 us hold at tt, and 3.3 to 7.8 dB low in the `function` bench's step from VDD to VSS once that step was added.

## Fix

M_PRE1, an nfet_01v8_lvt from VDD to T0, recharges T0 while its gate G1 is high. G1 is pulled up weakly by M_GUP (a long pfet_01v8 with its gate on VSS) and held low by any of:

- M_GH0, while cell 0's hold-off is engaged (H0 high), so T0 stays at VSS at VCTRL_MAX and VDD;
- M_GB1 and M_GB2, while cell 1 or cell 2 carries current (IB1 or IB2 above about 0.6 V), so nothing recharges T0 in the middle of the law, where cell 0 carries a few percent;
- M_GT0, once T0 itself nears its bias.

M_PRE1's source is T0, so a G1 that sits a few tenths of a volt high in steady state cannot turn it on; the static G1 is 0.22 V at worst (ff_hot, VCTRL at VSS). R_ISO0 is 1.3 kohm, so that T0's last approach to its bias after the recharge ends is short. With the function bench's step from VDD to VSS the output ends the 1 us hold within 0.13 dB (tt), 0.57 dB (ss_cold), 0.14 dB (ss_hot) and 0.16 dB (ff_hot) of its value at the settled VSS step (`signoff sim signoff/noon_ladder.toml function` at each corner, schematic core).

## Failures on the way

- M_GT0 alone as the end of the recharge, with the pull-up's gate on IB1: at ss_cold the recharge stopped 65 mV short of the bias, and the rest took longer than the hold (1.7 dB low with R_ISO0 at 2.3 kohm). A current comparator between IB0 and T0 in place of M_GT0 fired only once IB0 rose above the comparator's threshold, later than IB0 alone would have charged T0.
- With the pull-up gated by IB1, cell 1's weak hold-off (doc/notes/cells-holdoff-cliff.md) left IB1 near 0.5 V after a 1 us hold at VDD, so the pull-up was weak at ss_cold and M_GB1 (then 2 um wide) half on: 1.6 dB at ss_cold. The charge of T0 also kicks T1 up by about 0.13 V through the ladder's first section. The pull-up now has its gate on VSS and M_GB1 is 0.42 um wide, so it blocks only above about 0.6 V.
- R_ISO0 at 2.3 kohm with the kept logic still read 1.43 dB at ss_cold, because the final approach of T0 and the output's DC level that follows it are slower than the hold. At 1.3 kohm the noise figure at ss_hot is about 0.045 dB higher (doc/notes/noise-figure-ss-hot.md).
- A block bench that feeds cell 2 alone (IB1 and IB3 at zero) turned the recharge on and read 1.53 for cell 2's current ratio at ff_hot; M_GB2 was added for it, although the whole LNA never steers cell 2 alone.
