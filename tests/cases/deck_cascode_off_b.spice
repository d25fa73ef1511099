* fixture b: the same cells with the cascode drives swapped between the steps, so the
* worst is cell 1 at the last step (0.35 V at VDD)
.param in_0 = 0
.param in_1 = 0
.param in_2 = 1.2
.param in_3 = 1.2
.param cas_0 = {0.20 + 0.0025 * (percent - 80)}
.param cas_1 = {0.15 + 0.01 * (percent - 80)}
.param cas_2 = 1.0
.param cas_3 = 1.0
.include deck_cascode_off_cells.spice
