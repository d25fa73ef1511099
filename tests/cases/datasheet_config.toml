# a shortened noon_ladder configuration at two corners
kind = "models"
kit = "sky130"

[library]
cells = ["core"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"   # passives low
cap = "low"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
as_printed = ["open_pins_error_db"]

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "trim"
command = "tclsh scripts/trim_bench.tcl"
cell = ["termination", "ladder"]

[[bench]]
name = "model"
command = "make model"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[spec]]
name = "gain_max_770"
figure = "ac.gain_max_770_db"
min = 13
unit = "dB"
about = "Gain at minimum Vctrl, 770 MHz"

[[spec]]
name = "s11"
figure = "ac.s11_worst_db"
max = -10
unit = "dB"
about = "Worst S11 from 470 to 770 MHz over every Vctrl step"

[[spec]]
name = "noise_figure"
figure = "noise.nf_770_db"
max = 6
unit = "dB"
about = "Noise figure at maximum gain, 770 MHz"

[[spec]]
name = "law_error"
figure = "trim.law_error_db"
max = 2
unit = "dB"
samples = 2
corners = ["tt", "ss_hot"]
about = "Gain-law deviation from its straight dB line after trim"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 1
unit = "dB"
about = "Largest |gain difference| between the model and the transistors"

[[spec]]
name = "trim_made_worse"
figure = "trim.made_worse"
stretch = true
statistic = "mean"
samples = 2
about = "Fraction of samples whose held code leaves a larger law error than code 4"

[[spec]]
name = "function_typical"
figure = "function.span_db"
min = 40
unit = "dB"
corners = ["tt"]
reason = "at the typical corner alone"
about = "Gain span in a transient, typical"
