* stand-in for noon_ladder in its function bench: the gain and the supply current
* follow VCTRL / VDD, and the steps file scales both in the last step (7.25 us on)
.include fixtures.spice
.include function_steps.spice
.param vdd = 1.8

vdd vdd 0 {vdd}
xtail itail vdd tail_source
rreference itail 0 1
xcontrol vctrl vdd control_source fraction={percent / 100}
rinput rfin 0 50
xdut rfin outp outn vctrl vdd known_lna

.subckt known_core vdd
rupper vdd t0 1meg
rlower t0 0 1meg
.ends

* gain in dB 20 at 0.40 VDD and -30 at 0.80 VDD; supply current 19 mA at 0.40 VDD
.subckt known_lna rfin outp outn vctrl vdd
xcore vdd known_core
bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 10, 0.4, 20, 0.8, -30, 1, -35)
blast last 0 v = pwl(time, 0, 1, 7.25u, 1, 7.3u, {recovery}, 9u, {recovery})
bcurrent current 0 v = pwl(time, 0, 1, 7.25u, 1, 7.3u, {last_current}, 9u, {last_current})
boutp outp 0 v = 0.5 * v(rfin) * pow(10, v(gain) / 20) * v(last)
boutn outn 0 v = -0.5 * v(rfin) * pow(10, v(gain) / 20) * v(last)
bsupply vdd 0 i = {current_sign} * 1m * pwl(v(vctrl) / {vdd}, 0, 10, 0.4, 19, 0.8, 12, 1, 11) * v(current)
.ends
