* noon_ladder in its bench with the core's schematic
* the including deck sets the parameters percent (VCTRL in % of VDD), code and trim_ohms
.include noon_ladder.spice
.include testbed_fixtures.spice
xdut rfin outp outn vctrl trim2 trim1 trim0 itail vdd 0 noon_ladder_schematic
