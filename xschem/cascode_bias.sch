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
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C_DEC model=cap_mim_m3_1 W=25 L=25 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 1 0 {name=l21 lab=VCAS}
C {devices/lab_pin.sym} 900 30 3 0 {name=l22 lab=VSS}
T {40 pf against about 1 pf of cascode cgd from out} 915 35 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p23 lab=VBN}
C {devices/ipin.sym} -200 -360 0 0 {name=p27 lab=OUT}
C {devices/opin.sym} -200 -340 0 0 {name=p24 lab=VCAS}
C {devices/iopin.sym} -200 -320 0 0 {name=p25 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -250 0 0 {name=R_F
W=0.69
L=40.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -280 1 0 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 1200 -220 3 0 {name=l27 lab=OUTF}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l28 lab=VSS}
T {20 kohm, keeps rf and its rectified current off the sense device} 1215 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C_F model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 1 0 {name=l29 lab=OUTF}
C {devices/lab_pin.sym} 1200 30 3 0 {name=l30 lab=VSS}
T {2.5 pf, 50 ns with r_f, so that the clamp follows out at power-up} 1215 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M_SENSE
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.024 nrs=0.024
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 1 0 {name=l31 lab=SD}
C {devices/lab_pin.sym} 1520 30 3 0 {name=l32 lab=OUTF}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l33 lab=VCAS}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l34 lab=VSS}
T {an off cascode in small: same l, source at out, 1 ua at -0.22 v of overdrive} 1530 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=M_SDIODE
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -220 3 0 {name=l35 lab=SD}
C {devices/lab_pin.sym} 1520 -280 1 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l37 lab=SD}
C {devices/lab_pin.sym} 1520 -250 2 0 {name=l38 lab=VDD}
T {lvt, leaves the sense drain above out at ss_cold} 1530 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -250 0 0 {name=M_SCOPY
W=5
L=0.5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -220 3 0 {name=l39 lab=SN}
C {devices/lab_pin.sym} 1820 -280 1 0 {name=l40 lab=SL}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l41 lab=SD}
C {devices/lab_pin.sym} 1820 -250 2 0 {name=l42 lab=VDD}
T {5x, fed through m_lim} 1830 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M_NDIODE
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 1 0 {name=l43 lab=SN}
C {devices/lab_pin.sym} 1820 30 3 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l45 lab=SN}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l46 lab=VSS}
T {1x, the sink mirror's diode} 1830 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M_NSINK
W=40
L=0.5
nf=4
mult=1
ad=5.8
pd=42.32
as=8.7
ps=63.48
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 1 0 {name=l47 lab=VCAS}
C {devices/lab_pin.sym} 2120 30 3 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l49 lab=SN}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l50 lab=VSS}
T {40x, 200x the sense current in all; the replica is the one pole, at vcas} 2130 35 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 250 0 0 {name=C_WIRE_OUT
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1200 220 1 0 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 1200 280 3 0 {name=l52 lab=VSS}
T {wire estimate, out to r_f} 1215 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=M_LIM
W=7.6
L=1
nf=1
mult=1
ad=2.204
pd=15.78
as=2.204
ps=15.78
nrd=0.038 nrs=0.038
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -470 3 0 {name=l57 lab=SL}
C {devices/lab_pin.sym} 1820 -530 1 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l59 lab=PD}
C {devices/lab_pin.sym} 1820 -500 2 0 {name=l60 lab=VDD}
T {19 ua from the reference, so the clamp sinks 150 ua at most and vcas stays within 0.1 v of its replica} 1830 -465 0 0 0.2 0.2 {}
