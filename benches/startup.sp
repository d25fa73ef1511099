startup: power-up of noon_ladder with ITAIL late and with a slow supply ramp, gain and supply current against DC
.include ../spice/testbed_schematic.spice

.param percent = 40
.param code = 4
.param trim_ohms = 1k

* 620 MHz tone at -50 dBm available from 50 ohm, written as a PWL at the end of each run.
* The tone is kept small because at -30 dBm the gain at VCTRL_MIN already reads 1 dB
* under the AC gain (0.02 dB at -50 dBm, tt).
vsource source 0 dc 0 ac 1
rsource source rfin 50

.control
set num_threads=1
let volts = @vdd[dc]
let tail = @i.xtail.itail[dc]
let frequency = 620e6
let period = 1 / frequency
let step = period / 20
let emf = sqrt(0.4 * 1e-5)
let edge = 20e-9
let coarse = 10e-9
let idd_dc = 0
let gain_dc = 0

* DC values at VCTRL_MIN. The supply current is the operating point's, the state that
* power-up must reach, so a false operating point shows as a missed current row.
op
let idd_dc = -i(vdd)
ac lin 1 620e6 620e6
let gain_dc = db((v(outp) - v(outn)) / v(rfin))
let idd_dc_ma = idd_dc * 1e3
echo "gain_dc_db = $&gain_dc"
echo "idd_dc_ma = $&idd_dc_ma"
destroy all

* case 1 ramps the supply in 0.2 us and brings ITAIL 1 us later with a 20 ns edge.
* Case 2 ramps the supply over 10 us with ITAIL present from the start.
foreach case 1 2
  if $case = 1
    set name = itail_late
    let ramp = 200e-9
    let arrival = ramp + 1e-6
    let tail_start = arrival - edge
    alter @i.xtail.itail[pwl] = [ 0 0 $&tail_start 0 $&arrival $&tail ]
  else
    set name = slow_ramp
    let ramp = 10e-6
    let arrival = ramp
    alter @i.xtail.itail[pwl] = [ 0 $&tail 1 $&tail ]
  end
  alter @vdd[pwl] = [ 0 0 $&ramp $&volts ]

  * the tone runs 93 periods up to the reading, 2 us after the later arrival. Its PWL
  * corners fall on the analysis grid and hold the time step to period / 20 while it
  * is on, so the power-up before it runs on coarse steps.
  let reading = arrival + 2e-6
  let tone_points = 93 * 20 + 1
  let tone_start = floor(reading / step + 0.5) * step - 93 * period
  let corners = vector(2 * tone_points)
  let point = floor(corners / 2)
  let odd = corners - 2 * point
  let wave = (1 - odd) * (tone_start + point * step) + odd * emf * sin(2 * pi * point / 20)
  alter @vsource[pwl] = wave

  tran $&step $&reading 0 $&coarse
  linearize v(outp) v(outn) v(rfin) i(vdd)
  let output = v(outp) - v(outn)
  let input = v(rfin)
  let supply = -i(vdd)

  * the last 62 periods (0.1 us), after 31 periods of the tone
  let last = floor(reading / step + 0.5) - 1
  let first = last - 62 * 20 + 1
  let times = time[$&first, $&last]
  let phase = 2 * pi * frequency * times
  let window = output[$&first, $&last]
  let output_amplitude = 2 * sqrt(mean(window * cos(phase))^2 + mean(window * sin(phase))^2)
  let window = input[$&first, $&last]
  let input_amplitude = 2 * sqrt(mean(window * cos(phase))^2 + mean(window * sin(phase))^2)
  let gain = 20 * log10(output_amplitude / input_amplitude)
  let idd = mean(supply[$&first, $&last])
  let gain_error = gain - gain_dc
  let idd_error = (idd - idd_dc) / idd_dc
  let idd_ma = idd * 1e3
  echo "gain_{$name}_db = $&gain"
  echo "idd_{$name}_ma = $&idd_ma"
  echo "gain_error_{$name}_db = $&gain_error"
  echo "idd_error_{$name} = $&idd_error"
  destroy all
end
.endc
.end
