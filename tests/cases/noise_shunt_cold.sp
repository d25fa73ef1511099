noise figure of a bare 50 ohm shunt load at -30 C
.temp -30
.include noise_shunt.inc
.end
