noise: noise figure of noon_ladder at VCTRL_MIN, 770 MHz
.include ../spice/testbed.spice

.param percent = 40
.param code = 4
.param trim_ohms = 1k

* the source resistor is noiseless: an instance temperature would not set its
* noise temperature, so scripts/noise_figure.tcl adds its 290 K noise instead
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0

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
    echo "noise_plot_code = 4"
  end
  ac lin 1 770e6 770e6
  let gain = abs((v(outp) - v(outn)) / v(source))
  echo "source_gain_code{$trim_code} = $&gain"
  if $trim_code = 4
    let t0_ratio = abs(v(xdut.xcore.t0) / v(rfin))
    let rfin_ratio = abs(v(rfin) / v(source))
    echo "t0_over_rfin = $&t0_ratio"
    echo "rfin_over_emf = $&rfin_ratio"
  end
  destroy all
end

* output noise density and source gain over the band at code 4, for the datasheet
alterparam code = 4
reset
ac lin 31 470e6 770e6
let sweep_gain = abs((v(outp) - v(outn)) / v(source))
set gain_plot = $curplot
noise v(outp,outn) vsource lin 31 470e6 770e6 1
setplot noise1
let sweep_noise = onoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt sweep_noise {$gain_plot}.sweep_gain
.endc
.end
