* stand-in for noon_ladder in its ac bench: the gain in dB follows the law file's
* gain node against VCTRL / VDD
.include fixtures.spice
.include law_fine_law.spice
.param vdd = 1.8

vdd vdd 0 {vdd}
xcontrol vctrl vdd control_source fraction={percent / 100}
rinput rfin 0 50
boutp outp 0 v = 0.5 * v(rfin) * pow(10, v(gain) / 20)
boutn outn 0 v = -0.5 * v(rfin) * pow(10, v(gain) / 20)
