* fixture a: cells 0 and 1 off (inputs at 0 V), 2 and 3 on; cascode 0 at 0.30 V over its
* source at 0.80 VDD and 0.20 V at VDD, cascode 1 at 0.10 V and 0.25 V: the worst is cell 0
* at the first step
.param in_0 = 0
.param in_1 = 0
.param in_2 = 1.2
.param in_3 = 1.2
.param cas_0 = {0.30 - 0.005 * (percent - 80)}
.param cas_1 = {0.10 + 0.0075 * (percent - 80)}
.param cas_2 = 1.0
.param cas_3 = 1.0
.include deck_cascode_off_cells.spice
