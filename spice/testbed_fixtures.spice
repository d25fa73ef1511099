* the fixtures around noon_ladder: supply, mixer input, ITAIL, VCTRL and TRIM drivers
* the including deck sets the parameters percent (VCTRL in % of VDD), code and trim_ohms
.include fixtures.spice
.include mixer_input.spice

vdd vdd 0 {vdd}
vfixture vfix 0 1.8
xmixer outp outn vfix 0 mixer_input

xtail itail vdd tail_source
xcontrol vctrl vdd control_source fraction={percent / 100}
xtrim trim2 trim1 trim0 vdd trim_drivers code={code} ohms={trim_ohms}
