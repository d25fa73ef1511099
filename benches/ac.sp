ac: gain and input match of noon_ladder over VCTRL and trim code
.include ../spice/testbed.spice

.param percent = 40
.param code = 4
.param trim_ohms = 1k

* 50 ohm source port
vsource source 0 dc 0 ac 1
rsource source rfin 50

.control
set num_threads=1
* worst figures, with the number of steps that each one has seen
let gain_max_470 = 1e3
let gain_max_770 = 1e3
let gain_min_770 = -1e3
let s11_worst = -1e3
let max_steps = 0
let min_steps = 0
let s11_steps = 0
let driven = 0
let open = 0

* S11 over the band at code 4, a block for each VCTRL step, for the datasheet
echo "# s11_db at code 4, VCTRL in % of VDD in each block's name" > s11_sweep.txt
set appendwrite
set wr_singlescale
set wr_vecnames

* codes 0, 4 and 7 over VCTRL from VSS to VDD; a trimmed part may hold any of them
foreach trim_code 0 4 7
  alterparam code = $trim_code
  foreach step 0 40 45 50 55 60 65 70 75 80 85 90 95 100
    alterparam percent = $step
    reset
    ac lin 31 470e6 770e6
    let gain = db((v(outp) - v(outn)) / v(rfin))
    * db() stops the run on an exact match, so the reflection has a floor of 1e-12
    let s11 = db(mag(2 * v(rfin) / v(source) - 1) + 1e-12)
    let s11_step = vecmax(s11)
    let gain_470 = gain[0]
    let gain_770 = gain[30]
    echo "gain_770_code{$trim_code}_v{$step} = $&gain_770"
    let s11_worst = max(s11_worst, s11_step)
    let s11_steps = s11_steps + 1
    if $trim_code = 4
      let s11_v{$step} = s11
      wrdata s11_sweep.txt s11_v{$step}
    end
    if $step = 40
      let gain_max_470 = min(gain_max_470, gain_470)
      let gain_max_770 = min(gain_max_770, gain_770)
      let max_steps = max_steps + 1
    end
    if $step ge 80
      let gain_min_770 = max(gain_min_770, gain_770)
      let min_steps = min_steps + 1
    end
    destroy all
  end
end

* open TRIM pins against code 4, at the middle of the law where VR2 acts
alterparam code = 4
alterparam percent = 60
reset
ac lin 1 770e6 770e6
let driven = db((v(outp) - v(outn)) / v(rfin))
alterparam trim_ohms = 1e12
reset
ac lin 1 770e6 770e6
let open = db((v(outp) - v(outn)) / v(rfin))
let open_pins_error_db = abs(open - driven)

* a worst figure that no step reached is left out, so that its row fails
if max_steps > 0
  echo "gain_max_470_db = $&gain_max_470"
  echo "gain_max_770_db = $&gain_max_770"
else
  echo "no step at VCTRL_MIN was simulated, so gain_max_470_db and gain_max_770_db are not printed"
end
if min_steps > 0
  echo "gain_min_770_db = $&gain_min_770"
else
  echo "no step from VCTRL_MAX to VDD was simulated, so gain_min_770_db is not printed"
end
if s11_steps > 0
  echo "s11_worst_db = $&s11_worst"
else
  echo "no VCTRL step was simulated, so s11_worst_db is not printed"
end
echo "open_pins_error_db = $&open_pins_error_db"
.endc
.end
