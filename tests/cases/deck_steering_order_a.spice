* the least headroom at the first point where pair 2 carries current, the worst mirror the first
.param spread = 1
.param ref_offset = 0.3 ref_slope = 0.5 control_offset = 0.95 control_slope = -0.5
.param mirror0 = 0.03 mirror1 = 0.5 mirror2 = 0.01 mirror3 = -0.02
