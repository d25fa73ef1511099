core_block: gain from RFIN to OUT of the drawn core at both ends of VCTRL

.include ../spice/fixtures.spice

* VCAS and the input termination come from their schematics (make netlist), as fixtures
.include ../build/lvs/cascode_bias.spice
.include ../build/lvs/termination.spice

.param percent = 40

vdd vdd 0 {vdd}
xtail itail vdd tail_source
xcontrol vctrl vdd control_source fraction={percent / 100}
xtrim trim2 trim1 trim0 vdd trim_drivers code=4

* 50 ohm source, termination and the 18 nH coil of Q 15
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xterm rfin 0 termination
lcoil rfin coil 18n
rcoil coil 0 4.52

xcore rfin vctrl trim2 trim1 trim0 itail vbn vcas out vdd 0 core
xbias vbn out vcas vdd 0 cascode_bias

* buffer input
cbuf out 0 1p

.control
set num_threads=1
foreach step 40 80
  alterparam percent = $step
  reset
  ac lin 1 770e6 770e6
  let gain = db(v(out) / v(rfin))
  echo "gain_770_v{$step}_db = $&gain"
  if $step = 40
    set high = "$&gain"
  else
    let span = $high - gain
    echo "span_770_db = $&span"
  end
  destroy all
end
.endc
.end
