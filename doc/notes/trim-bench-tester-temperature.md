# Trim bench measured the tester's gains at the corner temperature

Cause: every gain in a trim bench deck is an `alterparam`, a `reset` and an `ac`. In ngspice a `reset` brings back the temperature of the netlist (the corner's `.temp` in the signoff header), so the `option temp = 25` given once before the tester's three gains held only for the threshold probe. At ss_cold, ss_hot and ff_hot the code was chosen from gains at the corner temperature instead of 25 C. At tt the two are the same.

Fix: `scripts/trim_bench.tcl` gives `option temp` after every `reset`. In one nominal run of the trim bench at ss_hot on the schematic (`signoff sim`, no mismatch), the tester's gains at 0.50, 0.60 and 0.70 VDD moved from 5.50, -5.18 and -23.12 dB to 4.95, -4.64 and -22.50 dB, and the code stayed 4. Law-error figures at ss_cold, ss_hot and ff_hot from before the fix were made with codes chosen at the corner temperature.
