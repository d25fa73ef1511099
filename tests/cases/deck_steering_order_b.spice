* the least headroom at the last point, on pair 3, the worst mirror the last and low
.param spread = 1
.param ref_offset = 0.9 ref_slope = -0.5 control_offset = 0.85 control_slope = -0.5
.param mirror0 = 0.01 mirror1 = 0.5 mirror2 = 0.02 mirror3 = -0.04
