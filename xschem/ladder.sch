v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C_IN model=cap_mim_m3_1 W=46.04 L=86.4 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 1 0 {name=l1 lab=T0}
C {devices/lab_pin.sym} 0 30 3 0 {name=l2 lab=IN}
T {80 pf dc block, t0 at 0.95 of rfin; ten plates, sized from c_in_pf in layout/ladder.tcl} 15 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CS1 model=cap_mim_m3_1 W=8 L=8 MF=13 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 1 0 {name=l3 lab=T1}
C {devices/lab_pin.sym} 300 30 3 0 {name=l4 lab=T0}
T {13 units against cp1 for the first step} 315 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CP1 model=cap_mim_m3_1 W=8 L=8 MF=62 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 1 0 {name=l5 lab=T1}
C {devices/lab_pin.sym} 300 230 3 0 {name=l6 lab=VSS}
T {16.3 db step with cs1, 20x the on/off change of c_g1} 315 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CS2 model=cap_mim_m3_1 W=8 L=8 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 1 0 {name=l7 lab=T2}
C {devices/lab_pin.sym} 600 30 3 0 {name=l8 lab=T1}
T {22.2 db step with cp2 and c_g2} 615 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CP2 model=cap_mim_m3_1 W=8 L=8 MF=59 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 1 0 {name=l9 lab=T2}
C {devices/lab_pin.sym} 600 230 3 0 {name=l10 lab=VSS}
T {20x the on/off change of c_g2} 615 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CS3 model=cap_mim_m3_1 W=8 L=8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 1 0 {name=l11 lab=T3}
C {devices/lab_pin.sym} 900 30 3 0 {name=l12 lab=T2}
T {19.0 db step with cp3 and c_g3} 915 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CP3 model=cap_mim_m3_1 W=8 L=8 MF=59 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 1 0 {name=l13 lab=T3}
C {devices/lab_pin.sym} 900 230 3 0 {name=l14 lab=VSS}
T {20x the on/off change of c_g3} 915 235 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=C_WIRE0
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 370 1 0 {name=l15 lab=T0}
C {devices/lab_pin.sym} 0 430 3 0 {name=l16 lab=VSS}
T {wire estimate} 15 435 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 400 0 0 {name=C_WIRE1
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 300 370 1 0 {name=l17 lab=T1}
C {devices/lab_pin.sym} 300 430 3 0 {name=l18 lab=VSS}
T {wire estimate} 315 435 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=C_WIRE2
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 600 370 1 0 {name=l19 lab=T2}
C {devices/lab_pin.sym} 600 430 3 0 {name=l20 lab=VSS}
T {wire estimate} 615 435 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 400 0 0 {name=C_WIRE3
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 900 370 1 0 {name=l21 lab=T3}
C {devices/lab_pin.sym} 900 430 3 0 {name=l22 lab=VSS}
T {wire estimate} 915 435 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p23 lab=IN}
C {devices/iopin.sym} -200 -360 0 0 {name=p24 lab=T0}
C {devices/iopin.sym} -200 -320 0 0 {name=p25 lab=T1}
C {devices/iopin.sym} -200 -280 0 0 {name=p26 lab=T2}
C {devices/iopin.sym} -200 -240 0 0 {name=p27 lab=T3}
C {devices/iopin.sym} -200 -200 0 0 {name=p28 lab=VSS}
