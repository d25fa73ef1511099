# Buffer tail near the edge of saturation at the slow corners

With the pair's gate bias at 2/3 VDD, the tail drain sat at 0.26 V at ss_cold and 0.30 V at ss_hot, only 0.10 to 0.11 V above its saturation voltage. The tail carried 4.24 mA at ss_cold instead of 4.5 mA.

## Cause

The tail mirrors the reference diode, whose drain is at VBN (0.75 to 0.82 V). At L = 1 um the mirror still loses a few percent when its own drain is 0.5 V lower, and the pair's gate-source voltage at ss_cold takes most of the bias.

## Fix

The divider puts VB at 0.75 VDD (RB1 of 15.7 kohm over two 23.5 kohm units). The tail now has 0.21 to 0.56 V of margin over the four corners and carries 4.33 to 4.49 mA. The pair keeps about 1 V of drain-source voltage above its saturation voltage, because the loads drop only 0.13 V.
