* bench fixtures around noon_ladder

* ITAIL reference: 100 uA pushed into the pin, 1 Mohm output resistance
.subckt tail_source ITAIL VSUP
itail VSUP ITAIL 100u
rout VSUP ITAIL 1meg
.ends

* ratiometric control voltage behind the 1 kohm output of the tuner's integrator;
* vstep is 0 V in series, so that a transient bench can step VCTRL with alter
.subckt control_source VCTRL VSUP fraction=0.4
ectrl drive step VSUP 0 {fraction}
vstep step 0 0
rout drive VCTRL 1k
cpin VCTRL 0 0.5p
.ends

* static CMOS trim code powered from the supply, so its bits ramp with it;
* a large ohms leaves the pins open
.subckt trim_drivers TRIM2 TRIM1 TRIM0 VSUP code=4 ohms=1k
edrive2 drive2 0 VSUP 0 {floor(code / 4)}
edrive1 drive1 0 VSUP 0 {floor(code / 2) - 2 * floor(code / 4)}
edrive0 drive0 0 VSUP 0 {code - 2 * floor(code / 2)}
rout2 drive2 TRIM2 {ohms}
rout1 drive1 TRIM1 {ohms}
rout0 drive0 TRIM0 {ohms}
cpin2 TRIM2 0 0.5p
cpin1 TRIM1 0 0.5p
cpin0 TRIM0 0 0.5p
.ends
