* the worst ratio in cell 0 at the first point, the least margin in cell 3 at the last,
* the largest hold-off share in cell 0 at the first point; cells without current would
* have a margin of 0.1 V
.param spread = 1
.param ratio0 = 0.05 ratio1 = 0.02 ratio2 = -0.03 ratio3 = 0.01
.param margin_a0 = 0.1 margin_b0 = 0.6 margin_a1 = 0.1 margin_b1 = 0.6
.param margin_a2 = 0.1 margin_b2 = 0.6 margin_a3 = 0.2 margin_b3 = -0.08
.param hold_a0 = 0.01 hold_b0 = 0.02 hold_a1 = 0.02 hold_b1 = 0.01
