# Gain at VCTRL_MAX with mismatch at ss_cold

The project row on the gain at VCTRL_MAX with ten mismatch samples at ss_cold read -24.79 dB in the sign-off run on the extracted core, against the specification's -27 dB. Eight samples read -29.5 to -30.3 dB, and samples 4 and 10 read -24.8 and -25.1 dB, flat from 0.75 to 0.80 VDD. The same ten samples on the schematic core read -30.3 dB at worst (a scratch deck at VCTRL_MAX).

Cause: in the two samples OUT sits at 0.48 to 0.50 V DC against 0.64 V in the others, while VCAS is 1.26 to 1.29 V, so the cascodes and the input devices of the cells are pushed out of saturation and the cells lose their isolation. Cells 0 and 1 are held off (T0 below 1 uV, T1 near 0.1 mV), so the floor does not come from an earlier tap's cell. OUT is VDD less R_L times the part of the cell current that the pfet load does not carry, and the pfet load copies an 8 um diode 75 to 1, so a few percent of mismatch in that copy moves OUT by a tenth of a volt at ss_cold, where R_L is at its high corner.

Fix, not made in this revision: bias the pfet load from a larger diode at the same current density, or set its share by a resistor ratio, so that OUT's spread with mismatch stays within the cascodes' margin at ss_cold. The row stands in `signoff/pending`.
