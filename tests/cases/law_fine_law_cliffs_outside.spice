bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 28, 0.395, 23.0625, 0.4, 20, 0.8, -30, 0.805, -33.125, 1, -38)
