* every output at 0.5 % of the tail, so no point qualifies for the headroom or the mirrors
.param spread = 0
.param ref_offset = 0.3 ref_slope = 0.5 control_offset = 0.95 control_slope = -0.5
.param mirror0 = 0.03 mirror1 = 0.5 mirror2 = 0.01 mirror3 = -0.02
