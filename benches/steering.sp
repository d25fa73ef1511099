steering block bench

vdd vdd 0 {vdd}
vfixture sup 0 {vdd}

* tail reference
iref sup itail_source 100u
rref sup itail_source 1meg
vitail itail_source itail 0

* control and trim drive
vctl vctrl_source 0 {0.6*vdd}
rctl vctrl_source vctrl 1k
vt2 trim2_source 0 {vdd}
vt1 trim1_source 0 0
vt0 trim0_source 0 0
rt2 trim2_source trim2 1k
rt1 trim1_source trim1 1k
rt0 trim0_source trim0 1k

x1 vctrl trim2 trim1 trim0 itail vbn ib0 ib1 ib2 ib3 vdd 0 steering

* replica loads of the gain cells
vib0 ib0 load0 0
vib1 ib1 load1 0
vib2 ib2 load2 0
vib3 ib3 load3 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second copy with its trim pins left open
vdd_open vdd_open 0 {vdd}
iref_open sup itail_open 100u
rref_open sup itail_open 1meg
rctl_open vctrl_source vctrl_open 1k
x2 vctrl_open open2 open1 open0 itail_open vbn_open out0 out1 out2 out3 vdd_open 0 steering
xout0 out0 out0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout1 out1 out1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout2 out2 out2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout3 out3 out3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set idd_max = 0
set stack_min = 10
set stack_points = 0
set mirror_worst = 0
set mirror_points = 0

* law at code 4, 17 points
* every op starts from an empty plot, so a failed one cannot leave old values behind
foreach nn 400 425 450 475 500 525 550 575 600 625 650 675 700 725 750 775 800
  let level = $nn / 1000 * $supply
  alter vctl dc = $&level
  destroy all
  op
  let tail = i(vitail)
  let fraction0 = i(vib0) / tail
  let fraction1 = i(vib1) / tail
  let fraction2 = i(vib2) / tail
  let fraction3 = i(vib3) / tail
  echo "ib0_frac_v$nn = $&fraction0"
  echo "ib1_frac_v$nn = $&fraction1"
  echo "ib2_frac_v$nn = $&fraction2"
  echo "ib3_frac_v$nn = $&fraction3"
  if $nn = 400
    let tail_volts = v(x1.tail1)
    echo "tail1_v400 = $&tail_volts"
    set ib0_min = "$&fraction0"
    set ib1_head = "$&fraction1"
  end
  if $nn = 800
    set ib2_max = "$&fraction2"
  end
  let idd = -i(vdd) * 1000
  if idd > $idd_max
    set idd_max = "$&idd"
  end

  * top pair headroom where it carries current
  let top_ref = v(x1.pg2) - v(x1.tail3)
  let top_control = v(x1.pg3) - v(x1.tail3)
  if fraction2 ge 0.01
    if top_ref < $stack_min
      set stack_min = "$&top_ref"
    end
    let count = $stack_points + 1
    set stack_points = "$&count"
  end
  if fraction3 ge 0.01
    if top_control < $stack_min
      set stack_min = "$&top_control"
    end
    let count = $stack_points + 1
    set stack_points = "$&count"
  end

  * mirror output over its input, cells carrying a tenth of the tail or more
  let inputs = vector(4)
  let inputs[0] = @m.x1.xmd0.msky130_fd_pr__pfet_01v8[id]
  let inputs[1] = @m.x1.xmd1.msky130_fd_pr__pfet_01v8[id]
  let inputs[2] = @m.x1.xmd2.msky130_fd_pr__pfet_01v8[id]
  let inputs[3] = @m.x1.xmd3.msky130_fd_pr__pfet_01v8[id]
  let outputs = vector(4)
  let outputs[0] = i(vib0)
  let outputs[1] = i(vib1)
  let outputs[2] = i(vib2)
  let outputs[3] = i(vib3)
  let k = 0
  while k < 4
    if outputs[k] ge 0.1 * tail
      let error = abs(outputs[k] / abs(inputs[k]) - 1)
      if error > $mirror_worst
        set mirror_worst = "$&error"
      end
      let count = $mirror_points + 1
      set mirror_points = "$&count"
    end
    let k = k + 1
  end
end
echo "ib0_frac_min = $ib0_min"
echo "ib1_frac_head = $ib1_head"
echo "idd_steering_ma = $idd_max"
* a worst figure that no point reached is left out, so that its row fails
if $stack_points > 0
  echo "top_pair_vds_min = $stack_min"
else
  echo "the top pair carried 1 % of the tail at no VCTRL point, so top_pair_vds_min is not printed"
end
if $mirror_points > 0
  echo "mirror_ratio_error_max = $mirror_worst"
else
  echo "no mirror carried a tenth of the tail at any VCTRL point, so mirror_ratio_error_max is not printed"
end

* vr2 at every code
let level = 0.6 * $supply
alter vctl dc = $&level
set rising = 1
set falling = 1
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let drive2 = bit2 * $supply
  let drive1 = bit1 * $supply
  let drive0 = bit0 * $supply
  alter vt2 dc = $&drive2
  alter vt1 dc = $&drive1
  alter vt0 dc = $&drive0
  destroy all
  op
  let ratio = v(x1.vr2) / v(vdd)
  echo "vr2_code$code = $&ratio"
  if $code > 0
    let step = ratio - $previous
    if step < 0.001
      set rising = 0
    end
    if step > -0.001
      set falling = 0
    end
  end
  if $code = 4
    let open_error = abs(v(x2.vr2) - v(x1.vr2)) * 1000
    set open_mv = "$&open_error"
  end
  set previous = "$&ratio"
end

* head shares and the end share at the outer codes
foreach code 0 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let drive2 = bit2 * $supply
  let drive1 = bit1 * $supply
  let drive0 = bit0 * $supply
  alter vt2 dc = $&drive2
  alter vt1 dc = $&drive1
  alter vt0 dc = $&drive0
  foreach nn 40 80
    let level = $nn / 100 * $supply
    alter vctl dc = $&level
    destroy all
    op
    let tail = i(vitail)
    let fraction0 = i(vib0) / tail
    let fraction1 = i(vib1) / tail
    let fraction2 = i(vib2) / tail
    if $nn = 40
      echo "ib0_frac_min_code$code = $&fraction0"
      echo "ib1_frac_head_code$code = $&fraction1"
    end
    if $nn = 80
      echo "ib2_frac_max_code$code = $&fraction2"
      if fraction2 > $ib2_max
        set ib2_max = "$&fraction2"
      end
    end
  end
end
echo "ib2_frac_max = $ib2_max"

* the whole tail and the boost with vctrl at vss, where the supply current peaks
alter vctl dc = 0
destroy all
op
let fraction0 = i(vib0) / i(vitail)
let tail_volts = v(x1.tail1)
echo "ib0_frac_vss = $&fraction0"
echo "tail1_vss = $&tail_volts"

let monotonic = $rising + $falling
echo "vr2_monotonic = $&monotonic"
echo "vr2_open_error_mv = $open_mv"
.endc
.end
