stability: Rollett factor of noon_ladder from 10 MHz to 5 GHz at every VCTRL step
.include ../spice/testbed_schematic.spice

.param percent = 40
.param code = 4
.param trim_ohms = 1k
.param forward = 1
.param reverse = 0

* port 1: 50 ohm at RFIN; port 2: 100 ohm differential across OUTP and OUTN
vport1 source 0 dc 0 ac {forward}
rport1 source rfin 50
rport2p outp port2p 50
rport2n outn port2n 50
vport2 port2p port2n dc 0 ac {reverse}

.control
set num_threads=1
let k_min = 1e9
let delta_max = 0
let steps = 0
foreach step 40 45 50 55 60 65 70 75 80
  alterparam percent = $step
  alterparam forward = 1
  alterparam reverse = 0
  reset
  ac dec 20 10e6 5e9
  let s11 = 2 * v(rfin) - 1
  let s21 = 2 * (v(outp) - v(outn)) * sqrt(50 / 100)
  set forward_plot = $curplot
  alterparam forward = 0
  alterparam reverse = 1
  reset
  ac dec 20 10e6 5e9
  let s22 = 2 * (v(outp) - v(outn)) - 1
  let s12 = 2 * v(rfin) * sqrt(100 / 50)
  let s11f = {$forward_plot}.s11
  let s21f = {$forward_plot}.s21
  let delta = s11f * s22 - s12 * s21f
  let rollett = (1 - abs(s11f)^2 - abs(s22)^2 + abs(delta)^2) / (2 * abs(s12 * s21f) + 1e-30)
  let k_step = vecmin(rollett)
  let delta_step = vecmax(abs(delta))
  echo "k_min_v{$step} = $&k_step"
  let k_min = min(k_min, k_step)
  let delta_max = max(delta_max, delta_step)
  let steps = steps + 1
  destroy all
end
* with no step simulated the starting values would pass, so nothing is printed
if steps > 0
  echo "k_min = $&k_min"
  echo "delta_max = $&delta_max"
else
  echo "no VCTRL step was simulated, so k_min and delta_max are not printed"
end
.endc
.end
