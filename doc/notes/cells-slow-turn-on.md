# Slow turn-on of a cell at a small current (open)

Cause: a tap is charged by its own IBk through R_ISO. At the 0.60 VDD step IB3 is 1.3 uA and T3 holds about 7 pF, so cell 3 needs several microseconds to reach its bias. Cell 0 is held off by IB3, so cell 0 also stays at about 1.3 % of the tail (200 uA, against almost nothing at DC) for the whole 0.8 us step. The transient reaches the DC currents within about 0.1 us at the 0.70 and 0.80 VDD steps, where IB3 is large.

Status: not fixed. It affects only the intermediate steps of a transient, not the first and last steps used for span_db and not the AC benches. A faster turn-on needs a larger IBk or a smaller tap capacitance.
