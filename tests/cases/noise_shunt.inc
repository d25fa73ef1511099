* the source resistor is noiseless; its 290 K noise is added by scripts/noise_figure.tcl
vsrc source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfin 0 50
eout outp 0 rfin 0 1
rout outn 0 1 noisy=0
.control
set num_threads=1
noise v(outp,outn) vsrc lin 1 770e6 770e6
setplot noise1
let density = mean(onoise_spectrum)^2
echo "noise_out_code4 = $&density"
ac lin 1 770e6 770e6
let gain = abs(v(outp)-v(outn))
echo "source_gain_code4 = $&gain"
echo "source_ohms = 50"
.endc
