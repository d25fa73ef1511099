noise: noise figure of noon_ladder at VCTRL_MIN, 770 MHz
.include ../spice/noon_ladder.spice
.include ../spice/fixtures.spice
.include ../spice/mixer_input.spice

.param code = 4

vdd vdd 0 {vdd}
vfixture vfix 0 1.8
xdut rfin outp outn vctrl trim2 trim1 trim0 itail vdd 0 noon_ladder
xmixer outp outn vfix 0 mixer_input

* the source resistor is noiseless: an instance temperature would not set its
* noise temperature, so scripts/noise_figure.tcl adds its 290 K noise instead
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0

xtail itail vdd tail_source
xcontrol vctrl vdd control_source fraction=0.40
xtrim trim2 trim1 trim0 vdd trim_drivers code={code}

.control
set num_threads=1
echo "source_ohms = 50"
foreach trim_code 0 4 7
  alterparam code = $trim_code
  reset
  noise v(outp,outn) vsource lin 1 770e6 770e6 1
  setplot noise1
  let density = mean(onoise_spectrum)^2
  echo "noise_out_code{$trim_code} = $&density"
  if $trim_code = 4
    print all > noise_contributions.txt
  end
  ac lin 1 770e6 770e6
  let gain = abs((v(outp) - v(outn)) / v(source))
  echo "source_gain_code{$trim_code} = $&gain"
  destroy all
end
.endc
.end
