.param recovery = 0.5
.param last_current = 2.5
.param current_sign = 1
