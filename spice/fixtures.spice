* bench fixtures around noon_ladder

* ITAIL reference: 100 uA pushed into the pin, 1 Mohm output resistance
.subckt tail_source ITAIL VSUP
itail VSUP ITAIL 100u
rout VSUP ITAIL 1meg
.ends

* ratiometric control voltage behind the 1 kohm output of the tuner's integrator
.subckt control_source VCTRL VSUP fraction=0.4
ectrl drive 0 VSUP 0 {fraction}
rout drive VCTRL 1k
cpin VCTRL 0 0.5p
.ends

* static CMOS trim bit powered from the supply, so it ramps with it
.subckt trim_driver PIN VSUP level=0 ohms=1k
edrive drive 0 VSUP 0 {level}
rout drive PIN {ohms}
cpin PIN 0 0.5p
.ends
