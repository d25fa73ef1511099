* noon_ladder in its bench: supply, mixer-input fixture, ITAIL, VCTRL and TRIM drivers
* the including deck sets the parameters percent (VCTRL in % of VDD), code and trim_ohms
.include noon_ladder.spice
.include fixtures.spice
.include mixer_input.spice

vdd vdd 0 {vdd}
vfixture vfix 0 1.8
xdut rfin outp outn vctrl trim2 trim1 trim0 itail vdd 0 noon_ladder
xmixer outp outn vfix 0 mixer_input

xtail itail vdd tail_source
xcontrol vctrl vdd control_source fraction={percent / 100}
xtrim trim2 trim1 trim0 vdd trim_drivers code={code} ohms={trim_ohms}
