gain_cells block bench: ladder, gain cells and cascode bias fed by the steering

.include ../spice/fixtures.spice

.param percent = 40

vdd vdd 0 {vdd}

* steering with the bench reference, control and code 4
xtail itail vdd tail_source
xcontrol vctrl vdd control_source fraction={percent / 100}
xtrim trim2 trim1 trim0 vdd trim_drivers code=4

* input: 50 ohm source, termination and the 18 nH coil of Q 15
vsrc src 0 dc 0 ac 0
rsrc src rfin 50
xterm rfin 0 termination
lcoil rfin coil 18n
rcoil coil 0 4.52

xsteer vctrl trim2 trim1 trim0 itail vbn ib0s ib1s ib2s ib3s vdd 0 steering
vm0 ib0s ib0 0
vm1 ib1s ib1 0
vm2 ib2s ib2 0
vm3 ib3s ib3 0

xladder rfin t0 t1 t2 t3 0 ladder
xcells t0 t1 t2 t3 ib0 ib1 ib2 ib3 vcas out vdd 0 gain_cells
xbias vbn out vcas vdd 0 cascode_bias

* buffer input
cbuf out 0 1p

.control
set num_threads=1
set labels = ( v40 v42p5 v45 v47p5 v50 v52p5 v55 v57p5 v60 v62p5 v65 v67p5 v70 v72p5 v75 v77p5 v80 )
* worst figures, with the number of cell points that each one has seen
let margin = 10
let ratio_worst = 1
let holdoff_max = 0
let cell_points = 0
let holdoff_points = 0
let point = 0
foreach step 40 42.5 45 47.5 50 52.5 55 57.5 60 62.5 65 67.5 70 72.5 75 77.5 80
  let point = point + 1
  set label = $labels[$&point]
  alterparam percent = $step
  reset
  op
  let ib = vector(4)
  let ib[0] = i(vm0)
  let ib[1] = i(vm1)
  let ib[2] = i(vm2)
  let ib[3] = i(vm3)
  let icell = vector(4)
  let icell[0] = @m.xcells.xm_in0.msky130_fd_pr__nfet_01v8[id]
  let icell[1] = @m.xcells.xm_in1.msky130_fd_pr__nfet_01v8[id]
  let icell[2] = @m.xcells.xm_in2.msky130_fd_pr__nfet_01v8[id]
  let icell[3] = @m.xcells.xm_in3.msky130_fd_pr__nfet_01v8[id]
  * only cells 0 and 1 have hold-offs: an earlier tap must stay off at VCTRL_MAX
  let ihold = vector(2)
  let ihold[0] = @m.xcells.xm_hold0.msky130_fd_pr__nfet_01v8[id]
  let ihold[1] = @m.xcells.xm_hold1.msky130_fd_pr__nfet_01v8[id]
  let vdsat = vector(4)
  let vdsat[0] = @m.xcells.xm_in0.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat[1] = @m.xcells.xm_in1.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat[2] = @m.xcells.xm_in2.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat[3] = @m.xcells.xm_in3.msky130_fd_pr__nfet_01v8[vdsat]
  let vds = vector(4)
  let vds[0] = v(xcells.d0)
  let vds[1] = v(xcells.d1)
  let vds[2] = v(xcells.d2)
  let vds[3] = v(xcells.d3)
  let tap = vector(4)
  let tap[0] = v(t0)
  let tap[1] = v(t1)
  let tap[2] = v(t2)
  let tap[3] = v(t3)
  let k = 0
  while k < 4
    let frac = ib[k] / 100u
    if frac ge 0.01
      let ratio = icell[k] / (150 * ib[k])
      echo "cell{$&k}_ratio_$label = $&ratio"
      if k lt 2
        let share = ihold[k] / ib[k]
        echo "holdoff{$&k}_share_$label = $&share"
        let holdoff_max = max(holdoff_max, share)
        let holdoff_points = holdoff_points + 1
      end
      if abs(ratio - 1) gt abs(ratio_worst - 1)
        let ratio_worst = ratio
      end
      let m = vds[k] - vdsat[k]
      if m lt margin
        let margin = m
      end
      let cell_points = cell_points + 1
    end
    if frac lt 0.001
      let bias = tap[k]
      echo "t{$&k}_bias_$label = $&bias"
    end
    let k = k + 1
  end
  if $step eq 40
    echo "vcas = $&v(vcas)"
    echo "out_dc_v40 = $&v(out)"
  end
end
* a worst figure that no cell point reached is left out, so that its row fails
if cell_points > 0
  echo "vdsat_margin_min = $&margin"
  echo "cell_ratio_worst = $&ratio_worst"
else
  echo "no cell carried 1 % of the tail at any VCTRL point, so vdsat_margin_min and cell_ratio_worst are not printed"
end
if holdoff_points > 0
  echo "holdoff_share_max = $&holdoff_max"
else
  echo "neither cell 0 nor cell 1 carried 1 % of the tail at any VCTRL point, so holdoff_share_max is not printed"
end
.endc
.end
