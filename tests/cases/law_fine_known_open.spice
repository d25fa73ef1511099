* stand-in for noon_ladder in its ac bench with nothing driving its outputs
.include fixtures.spice
.param vdd = 1.8

vdd vdd 0 {vdd}
xcontrol vctrl vdd control_source fraction={percent / 100}
rinput rfin 0 50
routp outp 0 1k
routn outn 0 1k
