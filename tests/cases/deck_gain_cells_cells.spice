* blocks of known currents and voltages around the gain cells bench, with x = VCTRL / VDD:
* the steering's IB0 falls from 100 uA at 0.40 to none at 0.55, IB3 rises from none at
* 0.65 to 100 uA at 0.80, and IB1 and IB2 share the rest; with spread = 0 every output
* is 0.5 uA instead
* with f the cell's IBk over 100 uA, cell k carries 150 IBk (1 + ratio_k) with its drain
* margin_a_k + margin_b_k f above its vdsat, and the hold-off of cell k (0 and 1) takes
* hold_a_k + hold_b_k f of IBk

.param vdd = 1.8

.model nknown nmos level=1 vto=0.5 kp=200u

.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nknown l={L * 1e-6} w={W * 1e-6}
.ends

.subckt steering VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN IB0 IB1 IB2 IB3 VDD VSS
rtail ITAIL VSS 5k
rvbn VBN VSS 1meg
rtrim2 TRIM2 VSS 1meg
rtrim1 TRIM1 VSS 1meg
rtrim0 TRIM0 VSS 1meg
bx x VSS v = v(VCTRL) / v(VDD)
bshare0 share0 VSS v = min(1, max(0, (0.55 - v(x)) / 0.15))
bshare3 share3 VSS v = min(1, max(0, (v(x) - 0.65) / 0.15))
bout0 VDD IB0 i = 100u * (spread * v(share0) + (1 - spread) * 0.005)
bout1 VDD IB1 i = 100u * (spread * 0.5 * (1 - v(share0) - v(share3)) + (1 - spread) * 0.005)
bout2 VDD IB2 i = 100u * (spread * 0.5 * (1 - v(share0) - v(share3)) + (1 - spread) * 0.005)
bout3 VDD IB3 i = 100u * (spread * v(share3) + (1 - spread) * 0.005)
.ends

.subckt termination RFIN VSS
rterm RFIN VSS 50
.ends

.subckt ladder IN T0 T1 T2 T3 VSS
r0 IN T0 1k
r1 T0 T1 1k
r2 T1 T2 1k
r3 T2 T3 1k
r4 T3 VSS 1k
.ends

.subckt cascode_bias VBN OUT VCAS VDD VSS
bvcas VCAS VSS v = 1.0
.ends

* input devices of W/L 1000 (beta 0.2 A/V2) held in saturation by their gate and drain
* sources, named as the bench reads them
.subckt gain_cells T0 T1 T2 T3 IB0 IB1 IB2 IB3 VCAS OUT VDD VSS
rout OUT VDD 1k
vhold hold VSS 1

vsense0 IB0 replica0 0
rreplica0 replica0 VSS 1k
bcurrent0 current0 VSS v = 150 * i(vsense0) * (1 + ratio0)
bgate0 gate0 VSS v = 0.5 + sqrt(2 * v(current0) / 0.2)
bdrain0 d0 VSS v = sqrt(2 * v(current0) / 0.2) + margin_a0 + margin_b0 * i(vsense0) / 100u
xm_in0 d0 gate0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1000

vsense1 IB1 replica1 0
rreplica1 replica1 VSS 1k
bcurrent1 current1 VSS v = 150 * i(vsense1) * (1 + ratio1)
bgate1 gate1 VSS v = 0.5 + sqrt(2 * v(current1) / 0.2)
bdrain1 d1 VSS v = sqrt(2 * v(current1) / 0.2) + margin_a1 + margin_b1 * i(vsense1) / 100u
xm_in1 d1 gate1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1000

vsense2 IB2 replica2 0
rreplica2 replica2 VSS 1k
bcurrent2 current2 VSS v = 150 * i(vsense2) * (1 + ratio2)
bgate2 gate2 VSS v = 0.5 + sqrt(2 * v(current2) / 0.2)
bdrain2 d2 VSS v = sqrt(2 * v(current2) / 0.2) + margin_a2 + margin_b2 * i(vsense2) / 100u
xm_in2 d2 gate2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1000

vsense3 IB3 replica3 0
rreplica3 replica3 VSS 1k
bcurrent3 current3 VSS v = 150 * i(vsense3) * (1 + ratio3)
bgate3 gate3 VSS v = 0.5 + sqrt(2 * v(current3) / 0.2)
bdrain3 d3 VSS v = sqrt(2 * v(current3) / 0.2) + margin_a3 + margin_b3 * i(vsense3) / 100u
xm_in3 d3 gate3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1000

bhold_gate0 hold_gate0 VSS v = 0.5 + sqrt(2 * (hold_a0 + hold_b0 * i(vsense0) / 100u) * i(vsense0) / 0.2)
xm_hold0 hold hold_gate0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1000

bhold_gate1 hold_gate1 VSS v = 0.5 + sqrt(2 * (hold_a1 + hold_b1 * i(vsense1) / 100u) * i(vsense1) / 0.2)
xm_hold1 hold hold_gate1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1000

.ends
