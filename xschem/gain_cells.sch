v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_CAS0
W=1404
L=0.15
nf=300
mult=1
ad=203.58
pd=1491
as=204.937
ps=1500.94
nrd=0.000206553 nrs=0.000206553
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 20 30 3 0 {name=l2 lab=D0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VCAS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {as wide as its input, 300 fingers of 4.68 um} 30 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=M_IN0
W=234
L=0.15
nf=50
mult=6
ad=33.93
pd=248.5
as=35.2872
ps=258.44
nrd=0.00123932 nrs=0.00123932
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -30 1 0 {name=l5 lab=D0}
C {devices/lab_pin.sym} 370 30 3 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 330 0 0 0 {name=l7 lab=T0}
C {devices/lab_pin.sym} 370 0 2 0 {name=l8 lab=VSS}
T {6 copies of 234 um because the model fixes 50 ohm body resistors per copy} 380 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M_RCAS0
W=9.36
L=0.15
nf=2
mult=1
ad=1.3572
pd=9.94
as=2.7144
ps=19.88
nrd=0.0309829 nrs=0.0309829
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 1 0 {name=l9 lab=IB0}
C {devices/lab_pin.sym} 720 30 3 0 {name=l10 lab=RD0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=VCAS}
C {devices/lab_pin.sym} 720 0 2 0 {name=l12 lab=VSS}
T {1/150 of the cascode, two fingers} 730 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M_RIN0
W=9.36
L=0.15
nf=2
mult=1
ad=1.3572
pd=9.94
as=2.7144
ps=19.88
nrd=0.0309829 nrs=0.0309829
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -30 1 0 {name=l13 lab=RD0}
C {devices/lab_pin.sym} 1070 30 3 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l15 lab=IB0}
C {devices/lab_pin.sym} 1070 0 2 0 {name=l16 lab=VSS}
T {1/150 of the six input devices} 1080 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R_ISO0
W=0.69
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 30 3 0 {name=l17 lab=T0}
C {devices/lab_pin.sym} 1400 -30 1 0 {name=l18 lab=IB0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l19 lab=VSS}
T {1.3 kohm, the last approach of t0 after m_pre1} 1430 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 0 0 0 {name=R_POR
W=0.69
L=1200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 30 3 0 {name=l20 lab=PON}
C {devices/lab_pin.sym} 1750 -30 1 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l22 lab=VSS}
T {565 kohm, 0.7 us with c_por} 1780 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C_POR model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 1 0 {name=l23 lab=PON}
C {devices/lab_pin.sym} 2100 30 3 0 {name=l24 lab=VSS}
T {1.25 pf, bottom plate on vss} 2130 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 0 0 0 {name=M_PORP
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 30 3 0 {name=l25 lab=EN}
C {devices/lab_pin.sym} 2470 -30 1 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 2430 0 0 0 {name=l27 lab=PON}
C {devices/lab_pin.sym} 2470 0 2 0 {name=l28 lab=VDD}
T {en high until pon passes half the supply} 2480 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M_PORN
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 1 0 {name=l29 lab=EN}
C {devices/lab_pin.sym} 20 330 3 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l31 lab=PON}
C {devices/lab_pin.sym} 20 300 2 0 {name=l32 lab=VSS}
T {holds en at vss afterwards} 30 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 300 0 0 {name=M_PRE0
W=10
L=0.5
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 370 270 1 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 370 330 3 0 {name=l34 lab=T0}
C {devices/lab_pin.sym} 330 300 0 0 {name=l35 lab=EN}
C {devices/lab_pin.sym} 370 300 2 0 {name=l36 lab=VSS}
T {lvt so that it passes the bias of t0 at ss_cold} 380 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 300 0 0 {name=C_WIRE0
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 700 270 1 0 {name=l37 lab=T0}
C {devices/lab_pin.sym} 700 330 3 0 {name=l38 lab=VSS}
T {wire estimate} 730 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=M_CAS1
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.08
nrd=0.000483333 nrs=0.000483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 270 1 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 1070 330 3 0 {name=l40 lab=D1}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l41 lab=VCAS}
C {devices/lab_pin.sym} 1070 300 2 0 {name=l42 lab=VSS}
T {vgs 0.85 v at 15 ma} 1080 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M_IN1
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.08
nrd=0.000483333 nrs=0.000483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 270 1 0 {name=l43 lab=D1}
C {devices/lab_pin.sym} 1420 330 3 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l45 lab=T1}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l46 lab=VSS}
T {its gm sets the ladder step} 1430 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=M_RCAS1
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
C {devices/lab_pin.sym} 1770 270 1 0 {name=l47 lab=IB1}
C {devices/lab_pin.sym} 1770 330 3 0 {name=l48 lab=RD1}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l49 lab=VCAS}
C {devices/lab_pin.sym} 1770 300 2 0 {name=l50 lab=VSS}
T {1/150 replica of the cascode} 1780 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M_RIN1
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
C {devices/lab_pin.sym} 2120 270 1 0 {name=l51 lab=RD1}
C {devices/lab_pin.sym} 2120 330 3 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l53 lab=IB1}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l54 lab=VSS}
T {1/150 replica, one finger} 2130 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2450 300 0 0 {name=R_ISO1
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2450 330 3 0 {name=l55 lab=T1}
C {devices/lab_pin.sym} 2450 270 1 0 {name=l56 lab=IB1}
C {devices/lab_pin.sym} 2430 300 0 0 {name=l57 lab=VSS}
T {5 kohm, the tap holds about 11 pf} 2480 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=C_WIRE1
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 570 1 0 {name=l58 lab=T1}
C {devices/lab_pin.sym} 0 630 3 0 {name=l59 lab=VSS}
T {wire estimate} 30 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 600 0 0 {name=M_CAS2
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.08
nrd=0.000483333 nrs=0.000483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 570 1 0 {name=l60 lab=OUT}
C {devices/lab_pin.sym} 370 630 3 0 {name=l61 lab=D2}
C {devices/lab_pin.sym} 330 600 0 0 {name=l62 lab=VCAS}
C {devices/lab_pin.sym} 370 600 2 0 {name=l63 lab=VSS}
T {vgs 0.85 v at 15 ma} 380 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M_IN2
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.08
nrd=0.000483333 nrs=0.000483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 1 0 {name=l64 lab=D2}
C {devices/lab_pin.sym} 720 630 3 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 680 600 0 0 {name=l66 lab=T2}
C {devices/lab_pin.sym} 720 600 2 0 {name=l67 lab=VSS}
T {its gm sets the ladder step} 730 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 600 0 0 {name=M_RCAS2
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
C {devices/lab_pin.sym} 1070 570 1 0 {name=l68 lab=IB2}
C {devices/lab_pin.sym} 1070 630 3 0 {name=l69 lab=RD2}
C {devices/lab_pin.sym} 1030 600 0 0 {name=l70 lab=VCAS}
C {devices/lab_pin.sym} 1070 600 2 0 {name=l71 lab=VSS}
T {1/150 replica of the cascode} 1080 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M_RIN2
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
C {devices/lab_pin.sym} 1420 570 1 0 {name=l72 lab=RD2}
C {devices/lab_pin.sym} 1420 630 3 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l74 lab=IB2}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l75 lab=VSS}
T {1/150 replica, one finger} 1430 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 600 0 0 {name=R_ISO2
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 630 3 0 {name=l76 lab=T2}
C {devices/lab_pin.sym} 1750 570 1 0 {name=l77 lab=IB2}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l78 lab=VSS}
T {5 kohm, the tap holds about 11 pf} 1780 635 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 600 0 0 {name=C_WIRE2
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 2100 570 1 0 {name=l79 lab=T2}
C {devices/lab_pin.sym} 2100 630 3 0 {name=l80 lab=VSS}
T {wire estimate} 2130 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 600 0 0 {name=M_CAS3
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.08
nrd=0.000483333 nrs=0.000483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 570 1 0 {name=l81 lab=OUT}
C {devices/lab_pin.sym} 2470 630 3 0 {name=l82 lab=D3}
C {devices/lab_pin.sym} 2430 600 0 0 {name=l83 lab=VCAS}
C {devices/lab_pin.sym} 2470 600 2 0 {name=l84 lab=VSS}
T {vgs 0.85 v at 15 ma} 2480 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M_IN3
W=600
L=0.15
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.08
nrd=0.000483333 nrs=0.000483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 1 0 {name=l85 lab=D3}
C {devices/lab_pin.sym} 20 930 3 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l87 lab=T3}
C {devices/lab_pin.sym} 20 900 2 0 {name=l88 lab=VSS}
T {its gm sets the ladder step} 30 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 900 0 0 {name=M_RCAS3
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
C {devices/lab_pin.sym} 370 870 1 0 {name=l89 lab=IB3}
C {devices/lab_pin.sym} 370 930 3 0 {name=l90 lab=RD3}
C {devices/lab_pin.sym} 330 900 0 0 {name=l91 lab=VCAS}
C {devices/lab_pin.sym} 370 900 2 0 {name=l92 lab=VSS}
T {1/150 replica of the cascode} 380 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M_RIN3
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
C {devices/lab_pin.sym} 720 870 1 0 {name=l93 lab=RD3}
C {devices/lab_pin.sym} 720 930 3 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 680 900 0 0 {name=l95 lab=IB3}
C {devices/lab_pin.sym} 720 900 2 0 {name=l96 lab=VSS}
T {1/150 replica, one finger} 730 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 900 0 0 {name=R_ISO3
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 930 3 0 {name=l97 lab=T3}
C {devices/lab_pin.sym} 1050 870 1 0 {name=l98 lab=IB3}
C {devices/lab_pin.sym} 1030 900 0 0 {name=l99 lab=VSS}
T {5 kohm, the tap holds about 11 pf} 1080 935 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 900 0 0 {name=C_WIRE3
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1400 870 1 0 {name=l100 lab=T3}
C {devices/lab_pin.sym} 1400 930 3 0 {name=l101 lab=VSS}
T {wire estimate} 1430 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 900 0 0 {name=M_ON3
W=1
L=0.15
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
C {devices/lab_pin.sym} 1770 870 1 0 {name=l102 lab=HP3}
C {devices/lab_pin.sym} 1770 930 3 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1730 900 0 0 {name=l104 lab=IB3}
C {devices/lab_pin.sym} 1770 900 2 0 {name=l105 lab=VSS}
T {about 1/4 of replica 3} 1780 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=M_HP3
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 930 3 0 {name=l106 lab=HP3}
C {devices/lab_pin.sym} 2120 870 1 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l108 lab=HP3}
C {devices/lab_pin.sym} 2120 900 2 0 {name=l109 lab=VDD}
T {mirror input} 2130 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 900 0 0 {name=M_HP0
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 930 3 0 {name=l110 lab=H0}
C {devices/lab_pin.sym} 2470 870 1 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2430 900 0 0 {name=l112 lab=HP3}
C {devices/lab_pin.sym} 2470 900 2 0 {name=l113 lab=VDD}
T {i3/4 into h0} 2480 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M_BL1
W=0.42
L=0.63
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 1 0 {name=l114 lab=H0}
C {devices/lab_pin.sym} 20 1230 3 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l116 lab=IB1}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l117 lab=VSS}
T {i1/40, cell 0 free until i3 > 0.1 i1} 30 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 1200 0 0 {name=M_HD0
W=1
L=0.15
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
C {devices/lab_pin.sym} 370 1170 1 0 {name=l118 lab=H0}
C {devices/lab_pin.sym} 370 1230 3 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 330 1200 0 0 {name=l120 lab=H0}
C {devices/lab_pin.sym} 370 1200 2 0 {name=l121 lab=VSS}
T {net current to a gate voltage} 380 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M_OFS0
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1170 1 0 {name=l122 lab=H0}
C {devices/lab_pin.sym} 720 1230 3 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l124 lab=VCAS}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l125 lab=VSS}
T {about 2 ua, keeps h0 at vss while i3 and i1 are both small} 730 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1200 0 0 {name=M_HOLD0
W=16
L=0.15
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.018125 nrs=0.018125
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 1170 1 0 {name=l126 lab=IB0}
C {devices/lab_pin.sym} 1070 1230 3 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1030 1200 0 0 {name=l128 lab=H0}
C {devices/lab_pin.sym} 1070 1200 2 0 {name=l129 lab=VSS}
T {16x the net current, t0 holds 125 pf} 1080 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=M_HP1
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1230 3 0 {name=l130 lab=H1}
C {devices/lab_pin.sym} 1420 1170 1 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l132 lab=HP3}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l133 lab=VDD}
T {i3/4 into h1} 1430 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1200 0 0 {name=M_BL2
W=10
L=0.15
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 1170 1 0 {name=l134 lab=H1}
C {devices/lab_pin.sym} 1770 1230 3 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l136 lab=IB2}
C {devices/lab_pin.sym} 1770 1200 2 0 {name=l137 lab=VSS}
T {2.5 i2, cell 1 free until i3 > 10 i2} 1780 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M_HD1
W=1
L=0.15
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
C {devices/lab_pin.sym} 2120 1170 1 0 {name=l138 lab=H1}
C {devices/lab_pin.sym} 2120 1230 3 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l140 lab=H1}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l141 lab=VSS}
T {net current to a gate voltage} 2130 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 1200 0 0 {name=M_OFS1
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 1170 1 0 {name=l142 lab=H1}
C {devices/lab_pin.sym} 2470 1230 3 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2430 1200 0 0 {name=l144 lab=VCAS}
C {devices/lab_pin.sym} 2470 1200 2 0 {name=l145 lab=VSS}
T {about 2 ua, as ofs0} 2480 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M_HOLD1
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 1 0 {name=l146 lab=IB1}
C {devices/lab_pin.sym} 20 1530 3 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l148 lab=H1}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l149 lab=VSS}
T {1/127 of the net current, so cell 1 fades on its own tail} 30 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 350 1800 0 0 {name=R_L
W=5.73
L=21.7
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 350 1830 3 0 {name=l182 lab=OUT}
C {devices/lab_pin.sym} 350 1770 1 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 330 1800 0 0 {name=l184 lab=VSS}
T {110 ohm in 12 legs, carries half the cell current} 380 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=M_PCC
W=9.36
L=0.15
nf=2
mult=1
ad=1.3572
pd=9.94
as=2.7144
ps=19.88
nrd=0.0309829 nrs=0.0309829
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1770 1 0 {name=l185 lab=PB}
C {devices/lab_pin.sym} 720 1830 3 0 {name=l186 lab=PC}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l187 lab=VCAS}
C {devices/lab_pin.sym} 720 1800 2 0 {name=l188 lab=VSS}
T {copies see the replica drain voltage (dibl at 0.15 um)} 730 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1800 0 0 {name=M_PC0
W=9.36
L=0.15
nf=2
mult=1
ad=1.3572
pd=9.94
as=2.7144
ps=19.88
nrd=0.0309829 nrs=0.0309829
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 1770 1 0 {name=l189 lab=PC}
C {devices/lab_pin.sym} 1070 1830 3 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1030 1800 0 0 {name=l191 lab=IB0}
C {devices/lab_pin.sym} 1070 1800 2 0 {name=l192 lab=VSS}
T {copy of replica 0} 1080 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=M_PC1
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
C {devices/lab_pin.sym} 1420 1770 1 0 {name=l193 lab=PC}
C {devices/lab_pin.sym} 1420 1830 3 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l195 lab=IB1}
C {devices/lab_pin.sym} 1420 1800 2 0 {name=l196 lab=VSS}
T {copy of replica 1} 1430 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1800 0 0 {name=M_PC2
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
C {devices/lab_pin.sym} 1770 1770 1 0 {name=l197 lab=PC}
C {devices/lab_pin.sym} 1770 1830 3 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1730 1800 0 0 {name=l199 lab=IB2}
C {devices/lab_pin.sym} 1770 1800 2 0 {name=l200 lab=VSS}
T {copy of replica 2} 1780 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=M_PC3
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
C {devices/lab_pin.sym} 2120 1770 1 0 {name=l201 lab=PC}
C {devices/lab_pin.sym} 2120 1830 3 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l203 lab=IB3}
C {devices/lab_pin.sym} 2120 1800 2 0 {name=l204 lab=VSS}
T {copy of replica 3} 2130 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 1800 0 0 {name=M_PDIODE
W=8
L=0.35
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 1830 3 0 {name=l205 lab=PB}
C {devices/lab_pin.sym} 2470 1770 1 0 {name=l206 lab=PSD}
C {devices/lab_pin.sym} 2430 1800 0 0 {name=l207 lab=PB}
C {devices/lab_pin.sym} 2470 1800 2 0 {name=l208 lab=VDD}
T {takes the 100 ua of the copies} 2480 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=M_PLOAD
W=600
L=0.35
nf=150
mult=1
ad=87
pd=643.5
as=88.16
ps=652.08
nrd=0.000483333 nrs=0.000483333
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2130 3 0 {name=l209 lab=OUT}
C {devices/lab_pin.sym} 20 2070 1 0 {name=l210 lab=PS}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l211 lab=PB}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l212 lab=VDD}
T {75x the diode, 7.5 ma} 30 2135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 350 2100 0 0 {name=R_PS
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 350 2130 3 0 {name=l213 lab=PS}
C {devices/lab_pin.sym} 350 2070 1 0 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 330 2100 0 0 {name=l215 lab=VSS}
T {31 ohm, quieter than a bare pfet in this headroom} 380 2135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 2100 0 0 {name=R_PSD
W=0.69
L=3.83
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 2130 3 0 {name=l216 lab=PSD}
C {devices/lab_pin.sym} 700 2070 1 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l218 lab=VSS}
T {75x r_ps} 730 2135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 2100 0 0 {name=C_PB model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 2070 1 0 {name=l219 lab=PB}
C {devices/lab_pin.sym} 1050 2130 3 0 {name=l220 lab=VDD}
T {10 pf, keeps the bias noise off out} 1080 2135 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2100 0 0 {name=C_WIRE_OUT
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 1400 2070 1 0 {name=l221 lab=OUT}
C {devices/lab_pin.sym} 1400 2130 3 0 {name=l222 lab=VSS}
T {wire estimate} 1430 2135 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p223 lab=T0}
C {devices/iopin.sym} -400 -460 0 0 {name=p224 lab=T1}
C {devices/iopin.sym} -400 -420 0 0 {name=p225 lab=T2}
C {devices/iopin.sym} -400 -380 0 0 {name=p226 lab=T3}
C {devices/ipin.sym} -400 -340 0 0 {name=p227 lab=IB0}
C {devices/ipin.sym} -400 -300 0 0 {name=p228 lab=IB1}
C {devices/ipin.sym} -400 -260 0 0 {name=p229 lab=IB2}
C {devices/ipin.sym} -400 -220 0 0 {name=p230 lab=IB3}
C {devices/ipin.sym} -400 -180 0 0 {name=p231 lab=VCAS}
C {devices/opin.sym} -400 -140 0 0 {name=p232 lab=OUT}
C {devices/iopin.sym} -400 -100 0 0 {name=p233 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p234 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=M_PRE1
W=10
L=0.5
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 1 0 {name=l900 lab=VDD}
C {devices/lab_pin.sym} 20 3030 3 0 {name=l901 lab=T0}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l902 lab=G1}
C {devices/lab_pin.sym} 20 3000 2 0 {name=l903 lab=VSS}
T {recharges t0 after a hold, about 1 ma at first} 30 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=M_GUP
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2970 1 0 {name=l904 lab=VDD}
C {devices/lab_pin.sym} 320 3030 3 0 {name=l905 lab=G1}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l906 lab=VSS}
C {devices/lab_pin.sym} 320 3000 2 0 {name=l907 lab=VDD}
T {1 to 3 ua} 330 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=M_GH0
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2970 1 0 {name=l908 lab=G1}
C {devices/lab_pin.sym} 620 3030 3 0 {name=l909 lab=VSS}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l910 lab=H0}
C {devices/lab_pin.sym} 620 3000 2 0 {name=l911 lab=VSS}
T {no recharge while cell 0 is held} 630 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=M_GB1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2970 1 0 {name=l912 lab=G1}
C {devices/lab_pin.sym} 920 3030 3 0 {name=l913 lab=VSS}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l914 lab=IB1}
C {devices/lab_pin.sym} 920 3000 2 0 {name=l915 lab=VSS}
T {none in mid-law, where cell 1 is on} 930 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=M_GT0
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2970 1 0 {name=l916 lab=G1}
C {devices/lab_pin.sym} 1220 3030 3 0 {name=l917 lab=VSS}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l918 lab=T0}
C {devices/lab_pin.sym} 1220 3000 2 0 {name=l919 lab=VSS}
T {ends it 20 to 70 mv under the bias of t0} 1230 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3000 0 0 {name=M_GB2
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2970 1 0 {name=l922 lab=G1}
C {devices/lab_pin.sym} 2420 3030 3 0 {name=l923 lab=VSS}
C {devices/lab_pin.sym} 2380 3000 0 0 {name=l924 lab=IB2}
C {devices/lab_pin.sym} 2420 3000 2 0 {name=l925 lab=VSS}
T {none while cell 2 is on} 2430 3035 0 0 0.2 0.2 {}
