bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 25, 0.4, 20, 0.795, -29.375, 0.8, -33, 1, -38)
