bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 25, 0.4, 20, 0.5, 7.5, 0.505, 3.875, 0.7, -20.5, 0.705, -22.125, 0.8, -34, 1, -39)
