p1db: input 1 dB compression of noon_ladder at VCTRL_MAX, 770 MHz
.include ../spice/testbed_schematic.spice

.param dbm = -25
.param percent = 80
.param code = 4
.param trim_ohms = 1k

* available power dbm from 50 ohm: EMF amplitude sqrt(8 x 50 ohm x P)
vsource source 0 dc 0 sin(0 {sqrt(0.4 * pwr(10, dbm / 10))} 770e6)
rsource source rfin 50

.control
set num_threads=1
* 40 periods at 32 points each; the last 24 periods are analysed
let period = 1 / 770e6
let step = period / 32
let stop = 40 * period
let first = 16 * 32
let last = 40 * 32 - 1

let reference_db = 0
let previous_db = 0
let previous_dbm = 0
let p1db = 0
let found = 0
foreach power -25 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5
  if found = 0
    alterparam dbm = $power
    reset
    tran $&step $&stop 0 $&step
    linearize v(outp) v(outn)
    let output = v(outp) - v(outn)
    let window = output[$&first, $&last]
    let times = time[$&first, $&last]
    let in_phase = 2 * mean(window * cos(2 * pi * 770e6 * times))
    let quadrature = 2 * mean(window * sin(2 * pi * 770e6 * times))
    let amplitude = sqrt(in_phase^2 + quadrature^2)
    let emf = sqrt(0.4 * 10^($power / 10))
    let gain_db = 20 * log10(amplitude / emf)
    echo "gain_db_at_{$power}dbm = $&gain_db"
    if $power = -25
      let reference_db = gain_db
    else
      let moved = abs(gain_db - reference_db)
      if moved >= 1
        let previous_moved = abs(previous_db - reference_db)
        let p1db = previous_dbm + (1 - previous_moved) / (moved - previous_moved) * ($power - previous_dbm)
        let found = 1
      end
    end
    let previous_db = gain_db
    let previous_dbm = $power
    destroy all
  end
end
if found = 0
  echo "p1db_not_reached_below_dbm = 5"
  let p1db = 5
end
echo "p1db_dbm = $&p1db"
.endc
.end
