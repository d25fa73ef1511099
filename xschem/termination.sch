v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 legs of 465 ohm, 58 ohm in parallel: with the coil loss and cell 0 the input is 50 ohm at vctrl_min, tt} 30 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} 0 100 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=5.73
L=6.93
model=res_high_po
spiceprefix=X
mult=8}
N 0 -100 0 -30 {lab=RFIN}
N 0 30 0 100 {lab=VSS}
N -20 0 -60 0 {lab=VSS}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=VSS}
C {devices/capa.sym} 100 0 0 0 {name=C1
m=1
value=20f
lvs_ignore=open}
N 100 -30 100 -50 {lab=RFIN}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l2 lab=RFIN}
N 100 30 100 50 {lab=VSS}
C {devices/lab_pin.sym} 100 50 0 0 {name=l3 lab=VSS}
T {pad and wiring estimate} 120 -10 0 0 0.2 0.2 {}
