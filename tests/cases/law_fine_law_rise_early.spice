bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 25, 0.2, 22.5, 0.205, 22.8, 0.4, 20.3625, 0.8, -30, 0.9, -32.5, 0.905, -32.35, 1, -34.725)
