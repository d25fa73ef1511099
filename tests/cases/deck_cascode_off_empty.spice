* every cell on: no cascode is judged
.param in_0 = 1.2
.param in_1 = 1.2
.param in_2 = 1.2
.param in_3 = 1.2
.param cas_0 = 0.5
.param cas_1 = 0.5
.param cas_2 = 0.5
.param cas_3 = 0.5
.include deck_cascode_off_cells.spice
