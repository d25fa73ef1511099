* noon_ladder: the whole LNA, leaf cells from xschem plus the input coil
.subckt noon_ladder RFIN OUTP OUTN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VDD VSS

* input match
xtermination RFIN VSS termination
* external coil, Q 15 at 600 MHz (series R = 2 pi 600 MHz L / 15)
lcoil RFIN coil_loss {coil_nh * 1n}
rcoil coil_loss VSS {2 * 3.14159265 * 600e6 * coil_nh * 1n / 15}

* attenuator and cells
xladder RFIN T0 T1 T2 T3 VSS ladder
xcells T0 T1 T2 T3 IB0 IB1 IB2 IB3 VCAS OUT VDD VSS gain_cells

* bias
xsteering VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN IB0 IB1 IB2 IB3 VDD VSS steering
xcascode VBN VCAS VDD VSS cascode_bias

* output
xbuffer OUT OUTP OUTN VBN VDD VSS buffer
.ends

.param coil_nh = 32
