steering step: the mirror followers settle without ringing
vdd vdd 0 {vdd}
vfixture sup 0 {vdd}
iref sup itail 100u
rref sup itail 1meg

* full-range steps of VCTRL with 20 ns edges, behind the integrator's 1 kohm
vctl vctrl_source 0 pwl(0 {0.40*vdd} 2u {0.40*vdd} 2.02u {0.80*vdd} 4u {0.80*vdd} 4.02u {0.40*vdd})
rctl vctrl_source vctrl 1k
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0
x1 vctrl trim2 trim1 trim0 itail vbn ib0 ib1 ib2 ib3 vdd 0 steering

* replica loads of the gain cells
vib0 ib0 load0 0
vib3 ib3 load3 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
tran 2n 6u
let rising = i(vib3)
let falling = i(vib0)
meas tran ib3_peak max rising from=2u to=4u
meas tran ib3_settled avg rising from=3.8u to=4u
meas tran ib0_peak max falling from=4u to=6u
meas tran ib0_settled avg falling from=5.8u to=6u
meas tran ib3_rise_time when rising=90u rise=1 from=2u
let overshoot3 = ib3_peak / ib3_settled
let overshoot0 = ib0_peak / ib0_settled
let step_overshoot = max(overshoot3, overshoot0)
let settle_us = (ib3_rise_time - 2.02e-6) * 1e6
echo "step_overshoot = $&step_overshoot"
echo "ib3_settle_us = $&settle_us"
.endc
.end
