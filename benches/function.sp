function: the whole LNA in a transient, supply ramp, VCTRL at VSS, the law's steps, VDD and back to VSS
.include ../spice/testbed_schematic.spice

* 620 MHz tone at -30 dBm available from 50 ohm: EMF amplitude sqrt(8 x 50 ohm x P), 20 mV
.param dbm = -30
.param percent = 40
.param code = 4
.param trim_ohms = 1k

vsource source 0 dc 0 sin(0 {sqrt(0.4 * pwr(10, dbm / 10))} 620e6)
rsource source rfin 50

.control
set num_threads=1

* the supply ramps over 0.2 us with VCTRL at 0.40 VDD. VCTRL then steps to
* VSS, to 0.50, 0.60, 0.70 and 0.80 VDD, to VDD and from there straight back
* to VSS, with 20 ns edges, each held 1 us, more than five time constants of
* the slowest tap. The first VSS step, reached from 0.40 VDD, is the settled
* reference for the last one, which shows that T0 is recharged within a step
* after a hold at VDD (doc/notes/cells-holdoff-recovery.md).
let ramp = 200e-9
let hold = 1e-6
let edge = 20e-9
let period = 1 / 620e6
let step = period / 20
let stop = ramp + 8 * hold
let t0_dc = 0

* bias of T0 at VCTRL_MIN with the supply settled, for the first step's check
op
let t0_dc = v(xdut.xcore.t0)

* vstep adds each step to the 0.40 VDD of the control source
let volts = @vdd[dc]
alter @vdd[pwl] = [ 0 0 $&ramp $&volts ]
let index = 0
let level = 0
set wave = ( 0 0 )
foreach fraction 0.00 0.50 0.60 0.70 0.80 1.00 0.00
  let index = index + 1
  let hold_end = ramp + index * hold
  let edge_end = hold_end + edge
  let next_level = ($fraction - 0.40) * volts
  set wave = ( $wave $&hold_end $&level $&edge_end $&next_level )
  let level = next_level
end
alter @v.xcontrol.vstep[pwl] = [ $wave ]

tran $&step $&stop 0 $&step
linearize v(outp) v(outn) v(xdut.xcore.t0) i(vdd)
let output = v(outp) - v(outn)
let supply = -i(vdd)

* each step: its last 124 periods (0.2 us) are analysed; the span runs
* from 0.40 VDD (step 1) to 0.80 VDD (step 6), and the recovery compares
* VSS after VDD (step 8) with VSS after 0.40 VDD (step 2)
let first_amplitude = 0
let last_amplitude = 0
let settled_amplitude = 0
let recovered_amplitude = 0
foreach index 1 2 3 4 5 6 7 8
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
  if $index = 1
    let idd_max = current
    let first_amplitude = amplitude
    let t0_end = mean(v(xdut.xcore.t0)[$&first, $&last])
    echo "t0_bias_dc = $&t0_dc"
    echo "t0_bias_end_step1 = $&t0_end"
  end
  if $index = 2
    let settled_amplitude = amplitude
  end
  if $index = 6
    let last_amplitude = amplitude
  end
  if $index = 8
    let recovered_amplitude = amplitude
  end
  let idd_max = max(idd_max, current)
end
let span = 20 * log10(first_amplitude / last_amplitude)
let recovery_error = abs(20 * log10(recovered_amplitude / settled_amplitude))
echo "span_db = $&span"
echo "recovery_error_db = $&recovery_error"
echo "idd_max_ma = $&idd_max"
.endc
.end
