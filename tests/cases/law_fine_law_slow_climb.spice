bgain gain 0 v = pwl(v(vctrl) / {vdd}, 0, 25, 0.4, 20, 0.8, -30, 0.9, -32.5, 0.92, -32.3, 1, -34.3)
