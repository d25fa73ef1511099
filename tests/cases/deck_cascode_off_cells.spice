* stand-in for the testbed of the cascode_off bench: four cells of separate devices whose
* terminals are set by sources, named as the bench reads them; each fixture sets the gate
* drives in_k (input) and cas_k (cascode gate over its source) against percent
.param vdd = 1.8
.model stand_in nmos level=54 version=4.7

.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b stand_in W=10u L=0.15u
.ends

.subckt cells
vdrain drain 0 1
vsource source 0 0.2
bgate_in0 gin0 0 v = in_0
bgate_in1 gin1 0 v = in_1
bgate_in2 gin2 0 v = in_2
bgate_in3 gin3 0 v = in_3
xm_in0 drain gin0 0 0 sky130_fd_pr__nfet_01v8
xm_in1 drain gin1 0 0 sky130_fd_pr__nfet_01v8
xm_in2 drain gin2 0 0 sky130_fd_pr__nfet_01v8
xm_in3 drain gin3 0 0 sky130_fd_pr__nfet_01v8
bgate_cas0 gcas0 0 v = 0.2 + cas_0
bgate_cas1 gcas1 0 v = 0.2 + cas_1
bgate_cas2 gcas2 0 v = 0.2 + cas_2
bgate_cas3 gcas3 0 v = 0.2 + cas_3
xm_cas0 drain gcas0 source 0 sky130_fd_pr__nfet_01v8
xm_cas1 drain gcas1 source 0 sky130_fd_pr__nfet_01v8
xm_cas2 drain gcas2 source 0 sky130_fd_pr__nfet_01v8
xm_cas3 drain gcas3 source 0 sky130_fd_pr__nfet_01v8
.ends

.subckt core
xcells cells
.ends

.subckt lna rfin
rin rfin 0 50
rout out 0 1k
vout out 0 0.6
vvcas vcas 0 1.2
xcore core
.ends

xdut rfin lna
