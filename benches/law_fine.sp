law_fine: the 770 MHz gain law of noon_ladder at code 4 in steps of 0.005 VDD
.include ../spice/testbed.spice

.param percent = 0
.param code = 4
.param trim_ohms = 1k

* 50 ohm source port
vsource source 0 dc 0 ac 1
rsource source rfin 50

.control
set num_threads=1
* the first Newton attempt fails at every point of this sweep, so it is skipped and
* each point starts with gmin stepping, which saves a fifth of the iterations
option noopiter
let volts = @vdd[dc]
let points = 201
let gains = vector(points)

* vstep carries the whole of VCTRL, as percent is 0
echo "# vctrl_over_vdd gain_770_db at code 4" > law_fine_sweep.txt
let index = 0
while index < points
  let fraction = index * 0.005
  let level = fraction * volts
  alter @v.xcontrol.vstep[dc] = $&level
  ac lin 1 770e6 770e6
  let gain = db((v(outp) - v(outn)) / v(rfin))
  let gains[index] = gain
  echo "$&fraction $&gain" >> law_fine_sweep.txt
  destroy all
  let index = index + 1
end

* VCTRL_MIN and VCTRL_MAX are points 80 and 160
let gain_min_ctrl = gains[80]
let gain_max_ctrl = gains[160]
let mean_slope = (gain_min_ctrl - gain_max_ctrl) / 0.40
let falls = gains[80, 158] - gains[82, 160]
let steepest = vecmax(falls) / 0.01
echo "gain_v40_db = $&gain_min_ctrl"
echo "gain_v80_db = $&gain_max_ctrl"
echo "mean_fall_db_per_vdd = $&mean_slope"
echo "steepest_fall_db_per_vdd = $&steepest"

* a law that does not fall over the range has no slope ratio
if mean_slope > 0
  let slope_ratio = steepest / mean_slope
  echo "slope_ratio_max = $&slope_ratio"
else
  echo "no slope ratio: the gain does not fall from VCTRL_MIN to VCTRL_MAX"
end

* largest rise of any later point over any earlier one
let lowest = gains[0]
let rise = gains[1] - gains[0]
let index = 1
while index < points
  let rise = max(rise, gains[index] - lowest)
  let lowest = min(lowest, gains[index])
  let index = index + 1
end
echo "rise_max_db = $&rise"
.endc
.end
