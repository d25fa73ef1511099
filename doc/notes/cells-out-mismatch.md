# Gain at VCTRL_MAX with mismatch at ss_cold

The project row on the gain at VCTRL_MAX with ten mismatch samples at ss_cold read -24.79 dB in an earlier sign-off run on the extracted core, against the specification's -27 dB. Eight samples read -29.5 to -30.3 dB, and samples 4 and 10 read -24.8 and -25.1 dB, flat from 0.75 to 0.80 VDD.

Cause: in the two samples OUT sat at 0.48 to 0.50 V DC against 0.64 V in the others, because the pfet load copies an 8 um diode 75 to 1 and a few percent of mismatch in the copies moves OUT by a tenth of a volt where R_L is at its high corner. VCAS stayed at 1.26 to 1.29 V, so the held-off cells' cascodes, whose sources rise to OUT, came close to their threshold and conducted, and tap-0 signal reached OUT through the input device's gate-drain capacitance. An earlier version of this note blamed the width of pair 3; that was wrong, as the off cascodes' overdrive shows (doc/notes/cascode-bias-off-cascodes.md).

Fix: the cascode bias clamps VCAS against OUT's DC level, so an off cascode stays about 0.2 V under threshold whatever OUT does. The ten ss_cold samples on the extracted core then read -29.03 dB at worst (`signoff sim signoff/noon_ladder.toml ac --corner ss_cold`, with VCTRL to VDD).
