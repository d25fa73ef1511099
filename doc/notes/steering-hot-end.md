# Gain at VCTRL_MAX at ss_hot above its limit

Cause: with pairs 2 and 3 behind an attenuator of 0.56, their transitions at 85 C were about 0.058 VDD wide, so pair 2 still left cell 1 about 1.3 % of the tail at VCTRL_MAX. Tap 1 is 41 dB above tap 3, so that residue set the gain there: -26.3 dB at ss_hot on the schematic against the specification's -27 dB (`ac`, worst of codes 0, 4 and 7). The cell 1 hold-off could not take it without breaking its own rule of at most 5 % while the cell carries 1 % of the tail.

Fix: the attenuator went to 0.64 (RCA 9 units, RCB 16 units), with VR2 and VR3 re-placed on the divider to keep their switch points seen from VCTRL (0.545 and 0.664 VDD). The gain at VCTRL_MAX reads -32.3 dB at ss_hot on the extracted core, and the worst law error over the four corners before mismatch fell from 3.44 to 2.75 dB (scratch 17-point deck, schematic).
