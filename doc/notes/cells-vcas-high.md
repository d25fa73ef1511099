# VCAS too high for the cascode headroom at ss_cold

Cause: the triode device of cascode_bias (W = 1 um, L = 0.15 um at 200 uA) put 0.42 to 0.47 V on the input drains and VCAS at 1.36 V. At ss_cold OUT sits at 0.68 V, so the cascodes kept only 0.07 V above VCAS - Vth + 0.1 V.

Fix: the triode device is 1.4 um wide and the pfet mirror feeding it is twice as wide. VCAS is 1.27 V at ss_cold, the cascodes keep at least 0.15 V above VCAS - Vth + 0.1 V, and the input devices keep at least 0.19 V above their saturation voltage.
