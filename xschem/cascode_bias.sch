v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_MIRROR
W=20
L=1
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l1 lab=PD}
C {devices/lab_pin.sym} 20 30 3 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VBN}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {1:1 copy of the reference diode} 30 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M_PDIODE
W=40
L=1
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -220 3 0 {name=l5 lab=PD}
C {devices/lab_pin.sym} 20 -280 1 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l8 lab=VDD}
T {100 ua, wide for headroom at ss_cold} 30 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M_PSOURCE
W=80
L=1
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0.003625 nrs=0.003625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -220 3 0 {name=l9 lab=VCAS}
C {devices/lab_pin.sym} 320 -280 1 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l11 lab=PD}
C {devices/lab_pin.sym} 320 -250 2 0 {name=l12 lab=VDD}
T {2x, 200 ua into vcas} 330 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M_RCAS
W=8
L=0.15
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 1 0 {name=l13 lab=VCAS}
C {devices/lab_pin.sym} 620 -70 3 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l15 lab=VCAS}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l16 lab=VSS}
T {cell cascode at 15 ma, scaled 1/75} 630 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M_RIN
W=1.4
L=0.15
nf=1
mult=1
ad=0.406
pd=3.38
as=0.406
ps=3.38
nrd=0.2071 nrs=0.2071
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 1 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 620 130 3 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l19 lab=VCAS}
C {devices/lab_pin.sym} 620 100 2 0 {name=l20 lab=VSS}
T {triode, puts 0.3 v on the input drains} 630 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C_DEC model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 1 0 {name=l21 lab=VCAS}
C {devices/lab_pin.sym} 900 30 3 0 {name=l22 lab=VSS}
T {10 pf, holds vcas at ac ground} 915 35 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p23 lab=VBN}
C {devices/opin.sym} -200 -360 0 0 {name=p24 lab=VCAS}
C {devices/iopin.sym} -200 -320 0 0 {name=p25 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p26 lab=VSS}
