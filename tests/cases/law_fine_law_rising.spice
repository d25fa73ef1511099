bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 25, 0.4, 20, 0.8, 21, 1, 16)
