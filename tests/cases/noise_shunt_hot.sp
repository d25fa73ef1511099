noise figure of a bare 50 ohm shunt load at 85 C
.temp 85
.include noise_shunt.inc
.end
