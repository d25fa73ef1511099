bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 25, 0.2, 22.5, 0.205, 22.65, 0.4, 20.2125, 0.8, -30, 0.9, -32.5, 0.905, -32.2, 1, -34.575)
