* stand-in for noon_ladder in its startup bench: its gain and its own supply current
* are scaled by known factors around the two readings, 3.2 us and 12 us, and by none at DC
.include fixtures.spice
.param vdd = 1.8
.param gain_late = 1.2
.param gain_slow = 0.8
.param current_late = 1.03
.param current_slow = 0.96

vdd vdd 0 {vdd}
xtail itail vdd tail_source
rreference itail 0 1
xcontrol vctrl vdd control_source fraction={percent / 100}

* 50 ohm input and a gain of 5 into the differential output, 20 mA from the supply
rinput rfin 0 50
bgain gain 0 v = pwl(time, 0, 1, 3.0u, 1, 3.05u, {gain_late}, 3.25u, {gain_late}, 3.3u, 1, 11.8u, 1, 11.85u, {gain_slow}, 12.05u, {gain_slow}, 12.1u, 1)
bcurrent current 0 v = pwl(time, 0, 1, 3.0u, 1, 3.05u, {current_late}, 3.25u, {current_late}, 3.3u, 1, 11.8u, 1, 11.85u, {current_slow}, 12.05u, {current_slow}, 12.1u, 1)
boutp outp 0 v = 2.5 * v(rfin) * v(gain)
boutn outn 0 v = -2.5 * v(rfin) * v(gain)
bsupply vdd 0 i = 20m * v(vdd) / {vdd} * v(current)
