cascode_off: gate overdrive of the off cascodes at VCTRL_MAX and at VDD
.include ../spice/testbed_schematic.spice

.param percent = 80
.param code = 4
.param trim_ohms = 1k

vsource source 0 dc 0
rsource source rfin 50

.control
set num_threads=1

* a cell is off when its input device carries under 10 uA, a fifteen-hundredth of the
* cells' current; its inner drain then rises towards OUT and its cascode must stay
* under threshold
let worst = -10
let counted = 0
foreach step 80 100
  alterparam percent = $step
  reset
  op
  foreach k 0 1 2 3
    let input = @m.xdut.xcore.xcells.xm_in{$k}.msky130_fd_pr__nfet_01v8[id]
    if input lt 10u
      let overdrive = @m.xdut.xcore.xcells.xm_cas{$k}.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xcells.xm_cas{$k}.msky130_fd_pr__nfet_01v8[vth]
      echo "cascode{$k}_overdrive_v{$step} = $&overdrive"
      let worst = max(worst, overdrive)
      let counted = counted + 1
    end
  end
  echo "out_v{$step} = $&v(xdut.out)"
  echo "vcas_v{$step} = $&v(xdut.vcas)"
end
if counted > 0
  echo "off_overdrive_max = $&worst"
else
  echo "no cell was off at VCTRL_MAX or at VDD"
end
.endc
.end
