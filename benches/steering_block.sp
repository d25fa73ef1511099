steering block alone: output shares over VCTRL at code 4 and VR2 over the codes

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

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* law at code 4, 17 points from VCTRL_MIN to VCTRL_MAX in one sweep
let first = 0.4 * $supply
let spacing = 0.025 * $supply
let last = 0.8 * $supply + 0.25 * spacing
dc vctl $&first $&last $&spacing
let tail = i(vitail)
let fraction0 = i(vib0) / tail
let fraction1 = i(vib1) / tail
let fraction2 = i(vib2) / tail
let fraction3 = i(vib3) / tail
let points = length(tail)
if points = 17
  let k = 0
  foreach nn 400 425 450 475 500 525 550 575 600 625 650 675 700 725 750 775 800
    let value0 = fraction0[k]
    let value1 = fraction1[k]
    let value2 = fraction2[k]
    let value3 = fraction3[k]
    echo "ib0_frac_v$nn = $&value0"
    echo "ib1_frac_v$nn = $&value1"
    echo "ib2_frac_v$nn = $&value2"
    echo "ib3_frac_v$nn = $&value3"
    let k = k + 1
  end
  let share = fraction0 + fraction1 + fraction2 + fraction3
  let share_min = vecmin(share)
  let share_max = vecmax(share)
  let head0 = fraction0[0]
  let head1 = fraction1[0]
  let end2 = fraction2[16]
  let end3 = fraction3[16]
  echo "ib0_frac_min = $&head0"
  echo "ib1_frac_head = $&head1"
  echo "ib2_frac_end = $&end2"
  echo "ib3_frac_end = $&end3"
  echo "output_share_min = $&share_min"
  echo "output_share_max = $&share_max"
else
  echo "the VCTRL sweep gave $&points points, not 17"
end

* vr2 at every code, VCTRL at 0.6 VDD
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
  set previous = "$&ratio"
end
let monotonic = $rising + $falling
echo "vr2_monotonic = $&monotonic"
.endc
.end
