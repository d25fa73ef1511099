# Two-point AC sweep returns one point

`ac lin 2 470e6 770e6` in ngspice 45 returns only the 470 MHz point, so any figure indexed at 770 MHz is missing and the run fails.

## Cause

The cause inside ngspice was not traced. A plain three-element deck shows the same single point, and a 31-point sweep over the same span returns both ends.

## Fix

The buffer bench sweeps `lin 31` from 470 to 770 MHz (10 MHz steps) for both the AC and the noise analyses, and reads indices 0 and 30.
