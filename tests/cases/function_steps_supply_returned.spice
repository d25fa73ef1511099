.param recovery = 1
.param last_current = 1.5
.param current_sign = -1
