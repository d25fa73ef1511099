# IB2 at maximum VCTRL at ss_hot

With VR3 at 0.69 VDD and plain pairs of W = 200 um, IB2/ITAIL at VCTRL = 0.80 VDD read 2.6 % at ss_hot against a 1 % limit. At 85 C the pair carrying the tail is in moderate inversion and the residual of the off side falls by only e every 48 mV, so the 0.11 VDD (174 mV) between VR3 and VCTRL_MAX leaves e^-3.6 of the tail. Degeneration cannot help here, because the reference leg carries almost nothing at that point.

Pairs 2 and 3 are now W = 800 um, which moves them toward weak inversion (about 40 mV per e at ss_hot), and VR3 moved down to 0.669 VDD (168 of 251 units). IB2/ITAIL at 0.80 VDD is 0.81 % at ss_hot and 0.28 % or less at the other corners. The law calculation (scripts/law.tcl, which places VR3 at 0.688 VDD) must be repeated with VR3 at 0.669 VDD.
