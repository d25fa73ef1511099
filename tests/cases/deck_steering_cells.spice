* a steering of known shares around the steering bench, with x = VCTRL / VDD:
* IB0 falls from the whole tail at 0.40 to none at 0.55, IB3 rises from none at 0.65
* to the whole tail at 0.80, IB2 carries the rest and IB1 nothing; with spread = 0
* every output carries 0.5 % of the tail instead
* each output is its mirror input times 1 + mirror_k, through a pfet diode xmd_k
* v(pg2) - v(tail3) is ref_offset + ref_slope x, v(pg3) - v(tail3) control_offset + control_slope x
* VR2 is (0.5 + 0.01 code) VDD, with weak pulls to code 4

.param vdd = 1.8

.model nknown nmos level=1 vto=0.5 kp=200u
.model pknown pmos level=1 vto=-0.5 kp=100u

.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nknown l={L * 1e-6} w={W * 1e-6}
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b pknown l={L * 1e-6} w={W * 1e-6}
.ends

.subckt steering VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN IB0 IB1 IB2 IB3 VDD VSS
vsense ITAIL tail 0
rtail tail VSS 5k
rvbn VBN VSS 1meg
btail1 tail1 VSS v = 0.3

bx x VSS v = v(VCTRL) / v(VDD)
bshare0 share0 VSS v = spread * min(1, max(0, (0.55 - v(x)) / 0.15)) + (1 - spread) * 0.005
bshare3 share3 VSS v = spread * min(1, max(0, (v(x) - 0.65) / 0.15)) + (1 - spread) * 0.005
bshare2 share2 VSS v = spread * (1 - v(share0) - v(share3)) + (1 - spread) * 0.005
bshare1 share1 VSS v = (1 - spread) * 0.005

bout0 VDD IB0 i = v(share0) * i(vsense)
bout1 VDD IB1 i = v(share1) * i(vsense)
bout2 VDD IB2 i = v(share2) * i(vsense)
bout3 VDD IB3 i = v(share3) * i(vsense)
xmd0 md0 md0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10
xmd1 md1 md1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10
xmd2 md2 md2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10
xmd3 md3 md3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10
bin0 md0 VSS i = v(share0) * i(vsense) / (1 + mirror0)
bin1 md1 VSS i = v(share1) * i(vsense) / (1 + mirror1)
bin2 md2 VSS i = v(share2) * i(vsense) / (1 + mirror2)
bin3 md3 VSS i = v(share3) * i(vsense) / (1 + mirror3)

btail3 tail3 VSS v = 0.2
bpg2 pg2 VSS v = 0.2 + ref_offset + ref_slope * v(x)
bpg3 pg3 VSS v = 0.2 + control_offset + control_slope * v(x)

rpull2 TRIM2 VDD 1meg
rpull1 TRIM1 VSS 1meg
rpull0 TRIM0 VSS 1meg
bvr2 vr2 VSS v = v(VDD) * (0.5 + 0.01 * (4 * (v(TRIM2) > v(VDD) / 2 ? 1 : 0) + 2 * (v(TRIM1) > v(VDD) / 2 ? 1 : 0) + (v(TRIM0) > v(VDD) / 2 ? 1 : 0)))
.ends
