function: the whole LNA in a transient, supply ramp and five VCTRL steps
.include ../spice/noon_ladder.spice
.include ../spice/fixtures.spice
.include ../spice/mixer_input.spice

* 620 MHz tone at -30 dBm; VCTRL steps of 0.1 VDD with 20 ns edges, each
* held 1 us, more than five time constants of the slowest tap
.param hold = 1u
.param ramp = 200n
.param edge = 20n

* the dc values give the settled operating point that T0's bias is checked against
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vfixture vfix 0 1.8
xdut rfin outp outn vctrl trim2 trim1 trim0 itail vdd 0 noon_ladder
xmixer outp outn vfix 0 mixer_input

vsource source 0 dc 0 sin(0 {sqrt(0.4 * 1e-6)} 620e6)
rsource source rfin 50

xtail itail vdd tail_source
vcontrol drive 0 dc {0.40 * vdd} pwl(0 0 {ramp} {0.40 * vdd}
+ {ramp + hold} {0.40 * vdd} {ramp + hold + edge} {0.50 * vdd}
+ {ramp + 2 * hold} {0.50 * vdd} {ramp + 2 * hold + edge} {0.60 * vdd}
+ {ramp + 3 * hold} {0.60 * vdd} {ramp + 3 * hold + edge} {0.70 * vdd}
+ {ramp + 4 * hold} {0.70 * vdd} {ramp + 4 * hold + edge} {0.80 * vdd})
rcontrol drive vctrl 1k
ccontrol vctrl 0 0.5p
xtrim trim2 trim1 trim0 vdd trim_drivers code=4

.control
set num_threads=1
let ramp = 200e-9
let hold = 1e-6
let period = 1 / 620e6
let step = period / 20
let stop = ramp + 5 * hold
let t0_dc = 0

* bias of T0 at VCTRL_MIN with the supply settled, for the first step's check
op
let t0_dc = v(xdut.t0)

tran $&step $&stop 0 $&step
linearize v(outp) v(outn) v(xdut.t0) i(vdd)
let output = v(outp) - v(outn)
let supply = -i(vdd)

* each step: its last 124 periods (0.2 us) are analysed
let idd_max = 0
let first_amplitude = 0
let last_amplitude = 0
foreach index 1 2 3 4 5
  let stop_time = $&ramp + $index * $&hold
  let last = floor(stop_time / $&step) - 1
  let first = last - 124 * 20 + 1
  let window = output[$&first, $&last]
  let times = time[$&first, $&last]
  let in_phase = 2 * mean(window * cos(2 * pi * 620e6 * times))
  let quadrature = 2 * mean(window * sin(2 * pi * 620e6 * times))
  let amplitude = sqrt(in_phase^2 + quadrature^2)
  let current = mean(supply[$&first, $&last]) * 1e3
  echo "output_amplitude_step{$index} = $&amplitude"
  echo "idd_step{$index}_ma = $&current"
  let idd_max = max(idd_max, current)
  if $index = 1
    let first_amplitude = amplitude
    let t0_end = mean(v(xdut.t0)[$&first, $&last])
    echo "t0_bias_dc = $&t0_dc"
    echo "t0_bias_end_step1 = $&t0_end"
  end
  if $index = 5
    let last_amplitude = amplitude
  end
end
let span = 20 * log10(first_amplitude / last_amplitude)
echo "span_db = $&span"
echo "idd_max_ma = $&idd_max"
.endc
.end
