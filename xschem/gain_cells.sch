v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_CAS0
W=1200
L=0.15
nf=300
mult=1
ad=174
pd=1287
as=175.2
ps=1296
nrd=0.0002417 nrs=0.0002417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 20 30 3 0 {name=l2 lab=D0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VCAS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {as wide as its input device, 0.15 v headroom at ss_cold} 30 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M_IN0
W=1200
L=0.15
nf=300
mult=1
ad=174
pd=1287
as=175.2
ps=1296
nrd=0.0002417 nrs=0.0002417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 1 0 {name=l5 lab=D0}
C {devices/lab_pin.sym} 20 180 3 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=T0}
C {devices/lab_pin.sym} 20 150 2 0 {name=l8 lab=VSS}
T {gm 0.17 s at 12 ma; wider buys little noise for more input c} 30 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M_RCAS0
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
C {devices/lab_pin.sym} 270 -30 1 0 {name=l9 lab=IB0}
C {devices/lab_pin.sym} 270 30 3 0 {name=l10 lab=RD0}
C {devices/lab_pin.sym} 230 0 0 0 {name=l11 lab=VCAS}
C {devices/lab_pin.sym} 270 0 2 0 {name=l12 lab=VSS}
T {1/150 replica of the cascode, two fingers} 280 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=M_RIN0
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
C {devices/lab_pin.sym} 270 120 1 0 {name=l13 lab=RD0}
C {devices/lab_pin.sym} 270 180 3 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 230 150 0 0 {name=l15 lab=IB0}
C {devices/lab_pin.sym} 270 150 2 0 {name=l16 lab=VSS}
T {1/150 replica, two fingers} 280 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=R_ISO0
W=0.69
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -30 1 0 {name=l17 lab=IB0}
C {devices/lab_pin.sym} 450 30 3 0 {name=l18 lab=T0}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19 lab=VSS}
T {2 kohm, 55 ns with c_in} 465 35 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=C_WIRE0
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 600 -30 1 0 {name=l20 lab=T0}
C {devices/lab_pin.sym} 600 30 3 0 {name=l21 lab=VSS}
T {wire estimate} 615 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M_CAS1
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.1
nrd=0.0004833 nrs=0.0004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 1 0 {name=l22 lab=OUT}
C {devices/lab_pin.sym} 720 30 3 0 {name=l23 lab=D1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 lab=VCAS}
C {devices/lab_pin.sym} 720 0 2 0 {name=l25 lab=VSS}
T {vgs 0.85 v at 15 ma} 730 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=M_IN1
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.1
nrd=0.0004833 nrs=0.0004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 120 1 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 720 180 3 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 680 150 0 0 {name=l28 lab=T1}
C {devices/lab_pin.sym} 720 150 2 0 {name=l29 lab=VSS}
T {as cell 0, so the steps are the ladder ratios} 730 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=M_RCAS1
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 -30 1 0 {name=l30 lab=IB1}
C {devices/lab_pin.sym} 970 30 3 0 {name=l31 lab=RD1}
C {devices/lab_pin.sym} 930 0 0 0 {name=l32 lab=VCAS}
C {devices/lab_pin.sym} 970 0 2 0 {name=l33 lab=VSS}
T {1/150 replica of the cascode} 980 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 150 0 0 {name=M_RIN1
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 120 1 0 {name=l34 lab=RD1}
C {devices/lab_pin.sym} 970 180 3 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 930 150 0 0 {name=l36 lab=IB1}
C {devices/lab_pin.sym} 970 150 2 0 {name=l37 lab=VSS}
T {1/150 replica, one finger} 980 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1150 0 0 0 {name=R_ISO1
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1150 -30 1 0 {name=l38 lab=IB1}
C {devices/lab_pin.sym} 1150 30 3 0 {name=l39 lab=T1}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l40 lab=VSS}
T {5 kohm, 58 ns with t1} 1165 35 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 0 0 0 {name=C_WIRE1
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1300 -30 1 0 {name=l41 lab=T1}
C {devices/lab_pin.sym} 1300 30 3 0 {name=l42 lab=VSS}
T {wire estimate} 1315 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M_CAS2
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.1
nrd=0.0004833 nrs=0.0004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 1 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1420 30 3 0 {name=l44 lab=D2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l45 lab=VCAS}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l46 lab=VSS}
T {vgs 0.85 v at 15 ma} 1430 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M_IN2
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.1
nrd=0.0004833 nrs=0.0004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 120 1 0 {name=l47 lab=D2}
C {devices/lab_pin.sym} 1420 180 3 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l49 lab=T2}
C {devices/lab_pin.sym} 1420 150 2 0 {name=l50 lab=VSS}
T {as cell 0, so the steps are the ladder ratios} 1430 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M_RCAS2
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -30 1 0 {name=l51 lab=IB2}
C {devices/lab_pin.sym} 1670 30 3 0 {name=l52 lab=RD2}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l53 lab=VCAS}
C {devices/lab_pin.sym} 1670 0 2 0 {name=l54 lab=VSS}
T {1/150 replica of the cascode} 1680 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 150 0 0 {name=M_RIN2
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 120 1 0 {name=l55 lab=RD2}
C {devices/lab_pin.sym} 1670 180 3 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1630 150 0 0 {name=l57 lab=IB2}
C {devices/lab_pin.sym} 1670 150 2 0 {name=l58 lab=VSS}
T {1/150 replica, one finger} 1680 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1850 0 0 0 {name=R_ISO2
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1850 -30 1 0 {name=l59 lab=IB2}
C {devices/lab_pin.sym} 1850 30 3 0 {name=l60 lab=T2}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l61 lab=VSS}
T {5 kohm, 34 ns with t2} 1865 35 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 0 0 0 {name=C_WIRE2
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 2000 -30 1 0 {name=l62 lab=T2}
C {devices/lab_pin.sym} 2000 30 3 0 {name=l63 lab=VSS}
T {wire estimate} 2015 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M_CAS3
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.1
nrd=0.0004833 nrs=0.0004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 1 0 {name=l64 lab=OUT}
C {devices/lab_pin.sym} 2120 30 3 0 {name=l65 lab=D3}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l66 lab=VCAS}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l67 lab=VSS}
T {vgs 0.85 v at 15 ma} 2130 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M_IN3
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.1
nrd=0.0004833 nrs=0.0004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 120 1 0 {name=l68 lab=D3}
C {devices/lab_pin.sym} 2120 180 3 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l70 lab=T3}
C {devices/lab_pin.sym} 2120 150 2 0 {name=l71 lab=VSS}
T {as cell 0, so the steps are the ladder ratios} 2130 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 0 0 0 {name=M_RCAS3
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2370 -30 1 0 {name=l72 lab=IB3}
C {devices/lab_pin.sym} 2370 30 3 0 {name=l73 lab=RD3}
C {devices/lab_pin.sym} 2330 0 0 0 {name=l74 lab=VCAS}
C {devices/lab_pin.sym} 2370 0 2 0 {name=l75 lab=VSS}
T {1/150 replica of the cascode} 2380 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 150 0 0 {name=M_RIN3
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2370 120 1 0 {name=l76 lab=RD3}
C {devices/lab_pin.sym} 2370 180 3 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2330 150 0 0 {name=l78 lab=IB3}
C {devices/lab_pin.sym} 2370 150 2 0 {name=l79 lab=VSS}
T {1/150 replica, one finger} 2380 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2550 0 0 0 {name=R_ISO3
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -30 1 0 {name=l80 lab=IB3}
C {devices/lab_pin.sym} 2550 30 3 0 {name=l81 lab=T3}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l82 lab=VSS}
T {5 kohm, 31 ns with t3} 2565 35 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 0 0 0 {name=C_WIRE3
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 2700 -30 1 0 {name=l83 lab=T3}
C {devices/lab_pin.sym} 2700 30 3 0 {name=l84 lab=VSS}
T {wire estimate} 2715 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=M_HOLD0
W=120
L=0.15
nf=30
mult=1
ad=17.4
pd=128.7
as=18.56
ps=137.3
nrd=0.002417 nrs=0.002417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 620 1 0 {name=l85 lab=IB0}
C {devices/lab_pin.sym} 20 680 3 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} -20 650 0 0 {name=l87 lab=IB3}
C {devices/lab_pin.sym} 20 650 2 0 {name=l88 lab=VSS}
T {30x replica 3, clears t0 once ib3 rises} 30 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=M_HOLD1A
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 620 1 0 {name=l89 lab=IB1}
C {devices/lab_pin.sym} 620 680 3 0 {name=l90 lab=HOLD1_1}
C {devices/lab_pin.sym} 580 650 0 0 {name=l91 lab=IB3}
C {devices/lab_pin.sym} 620 650 2 0 {name=l92 lab=VSS}
T {about 0.05 ib3, clears t1 by 0.8 vdd} 630 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M_HOLD1B
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 720 1 0 {name=l93 lab=HOLD1_1}
C {devices/lab_pin.sym} 620 780 3 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 580 750 0 0 {name=l95 lab=IB3}
C {devices/lab_pin.sym} 620 750 2 0 {name=l96 lab=VSS}
T {second half of the stack} 630 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=M_HOLD2A
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 620 1 0 {name=l97 lab=IB2}
C {devices/lab_pin.sym} 1220 680 3 0 {name=l98 lab=HOLD2_1}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l99 lab=IB0}
C {devices/lab_pin.sym} 1220 650 2 0 {name=l100 lab=VSS}
T {0.1 ua once ib0 is large} 1230 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M_HOLD2B
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 720 1 0 {name=l101 lab=HOLD2_1}
C {devices/lab_pin.sym} 1220 780 3 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l103 lab=IB0}
C {devices/lab_pin.sym} 1220 750 2 0 {name=l104 lab=VSS}
T {second half of the stack} 1230 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 650 0 0 {name=M_HOLD3A
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 620 1 0 {name=l105 lab=IB3}
C {devices/lab_pin.sym} 1820 680 3 0 {name=l106 lab=HOLD3_1}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l107 lab=IB1}
C {devices/lab_pin.sym} 1820 650 2 0 {name=l108 lab=VSS}
T {0.1 ua once ib1 is large} 1830 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=M_HOLD3B
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 720 1 0 {name=l109 lab=HOLD3_1}
C {devices/lab_pin.sym} 1820 780 3 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l111 lab=IB1}
C {devices/lab_pin.sym} 1820 750 2 0 {name=l112 lab=VSS}
T {second half of the stack} 1830 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 650 0 0 {name=R_L
W=5.73
L=10.5
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 2200 620 1 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2200 680 3 0 {name=l114 lab=OUT}
C {devices/lab_pin.sym} 2180 650 0 0 {name=l115 lab=VSS}
T {55 ohm in 12 legs, head 1/10 of each leg} 2215 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 650 0 0 {name=C_WIRE_OUT
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 2500 620 1 0 {name=l116 lab=OUT}
C {devices/lab_pin.sym} 2500 680 3 0 {name=l117 lab=VSS}
T {wire estimate} 2515 685 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p118 lab=T0}
C {devices/iopin.sym} -200 -360 0 0 {name=p119 lab=T1}
C {devices/iopin.sym} -200 -320 0 0 {name=p120 lab=T2}
C {devices/iopin.sym} -200 -280 0 0 {name=p121 lab=T3}
C {devices/ipin.sym} -200 -240 0 0 {name=p122 lab=IB0}
C {devices/ipin.sym} -200 -200 0 0 {name=p123 lab=IB1}
C {devices/ipin.sym} -200 -160 0 0 {name=p124 lab=IB2}
C {devices/ipin.sym} -200 -120 0 0 {name=p125 lab=IB3}
C {devices/ipin.sym} -200 -80 0 0 {name=p126 lab=VCAS}
C {devices/opin.sym} -200 -40 0 0 {name=p127 lab=OUT}
C {devices/iopin.sym} -200 0 0 0 {name=p128 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p129 lab=VSS}
