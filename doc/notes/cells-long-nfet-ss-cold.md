# Long nfet_01v8 fails its operating point at ss_cold

Cause: an nfet_01v8 of W = 0.42 um and L = 20 um with its drain near 0 V returns NaN from the model at -30 C in the ss corner, and the whole operating point of the gain_cells bench then fails. The same device converges at tt, ss_hot and ff_hot, and at L = 8 um or shorter it converges at every corner.

Fix: no nfet in the gain cells is longer than 8 um. The weak hold-off devices are stacks of L = 8 um (or shorter) devices.
