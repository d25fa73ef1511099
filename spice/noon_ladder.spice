* noon_ladder: the whole LNA, leaf cells from xschem plus the input coil
.include core.spice

.subckt noon_ladder RFIN OUTP OUTN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VDD VSS

* input match
xtermination RFIN VSS termination
* external coil, Q 15 at 600 MHz (series R = 2 pi 600 MHz L / 15)
lcoil RFIN coil_loss {coil_nh * 1n}
rcoil coil_loss VSS {2 * 3.14159265 * 600e6 * coil_nh * 1n / 15}

* attenuator, cells and steering
xcore RFIN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN VCAS OUT VDD VSS core

* bias
xcascode VBN VCAS VDD VSS cascode_bias

* output
xbuffer OUT OUTP OUTN VBN VDD VSS buffer
.ends

.param coil_nh = 20
