* noon_ladder around its core: termination, input coil, cascode bias and buffer
* input match
xtermination RFIN VSS termination
* external coil, Q 15 at 600 MHz (series R = 2 pi 600 MHz L / 15)
lcoil RFIN coil_loss {coil_nh * 1n}
rcoil coil_loss VSS {2 * 3.14159265 * 600e6 * coil_nh * 1n / 15}

* bias
xcascode VBN OUT VCAS VDD VSS cascode_bias

* output
xbuffer OUT OUTP OUTN VBN VDD VSS buffer
