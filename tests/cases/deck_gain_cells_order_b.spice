* the worst ratio in cell 3, the least margin in cell 0 at the first point, the largest
* hold-off share in cell 1; cell 0 without current would have a share of 0.03
.param spread = 1
.param ratio0 = 0.01 ratio1 = 0.02 ratio2 = -0.03 ratio3 = -0.06
.param margin_a0 = 0.5 margin_b0 = -0.4 margin_a1 = 0.3 margin_b1 = 0.1
.param margin_a2 = 0.3 margin_b2 = 0.1 margin_a3 = 0.15 margin_b3 = 0.1
.param hold_a0 = 0.03 hold_b0 = -0.02 hold_a1 = 0.01 hold_b1 = 0.05
