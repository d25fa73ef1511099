* stand-in for noon_ladder in its function bench with nothing driving its outputs
.include fixtures.spice
.param vdd = 1.8

vdd vdd 0 {vdd}
xtail itail vdd tail_source
rreference itail 0 1
xcontrol vctrl vdd control_source fraction={percent / 100}
rinput rfin 0 50
routp outp 0 1k
routn outn 0 1k
xdut vdd known_lna

.subckt known_core vdd
rupper vdd t0 1meg
rlower t0 0 1meg
.ends

.subckt known_lna vdd
xcore vdd known_core
rsupply vdd 0 100
.ends
