# Input capacitance change with a large cell 0

Cause: with L = 0.15 um, nfet_01v8 reaches gm/Id of about 13 at 12 mA only near W = 1000 um, and gm = 0.2 S would need about 2000 um. At W = 1050 um the input capacitance seen from IN moved by 0.7 pF between 0.40 and 0.80 VDD (3.05 to 2.36 pF at tt), against the 0.4 pF allowed. The change is the gate capacitance of cell 0 and its Miller part, and it reaches the pin almost undivided because C_IN is ten times C_T0.

Fix: cell 0 is 600 um (150 fingers of 4 um), the largest width that keeps the change near 0.4 pF (0.39 to 0.42 pF over the corners). Its gm at 12 mA is 0.13 S at tt, 0.14 S at ss_cold and 0.12 S at ss_hot, so the gain from T0 to OUT at 0.40 VDD is 14.8 dB at 770 MHz instead of the 20 dB that gm = 0.2 S would give. The two budget figures cannot both be met with this device and L.
