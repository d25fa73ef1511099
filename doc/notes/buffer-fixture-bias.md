# Mixer-input fixture gates biased above VDD

The first mixer_input fixture put its transconductor gates at 2.07 V with a 1.8 V supply.

## Cause

The gate bias was a stack of two diode-connected replicas fed by an ideal 50 uA source: an input-device replica over a tail replica of W = 1 um, L = 0.5 um. That tail replica ran at 50 uA/um, deep in strong inversion, and the ideal source forced the stack above the supply.

## Fix

The gate bias is now a 1:10 input-device replica over a 6 kohm res_high_po, so the tails sit about 0.3 V above VSS. The tails are a separate 1:20 mirror at 10 uA/um (W = 100 um, L = 0.5 um). The gates sit at 1.10 to 1.29 V, and each input device carries about 0.47 mA.
