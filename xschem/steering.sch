v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -700 0 0 {name=p1 lab=VCTRL}
C {devices/iopin.sym} -1400 -660 0 0 {name=p2 lab=TRIM2}
C {devices/iopin.sym} -1400 -620 0 0 {name=p3 lab=TRIM1}
C {devices/iopin.sym} -1400 -580 0 0 {name=p4 lab=TRIM0}
C {devices/iopin.sym} -1400 -540 0 0 {name=p5 lab=ITAIL}
C {devices/iopin.sym} -1400 -500 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -1400 -460 0 0 {name=p7 lab=IB0}
C {devices/iopin.sym} -1400 -420 0 0 {name=p8 lab=IB1}
C {devices/iopin.sym} -1400 -380 0 0 {name=p9 lab=IB2}
C {devices/iopin.sym} -1400 -340 0 0 {name=p10 lab=IB3}
C {devices/iopin.sym} -1400 -300 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -1400 -260 0 0 {name=p12 lab=VSS}
T {reference and tail} -1100 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -600 0 0 {name=MREF
W=20
L=1
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -630 2 0 {name=l1 lab=ITAIL}
C {devices/lab_pin.sym} -1020 -600 0 0 {name=l2 lab=ITAIL}
C {devices/lab_pin.sym} -980 -570 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -980 -600 2 0 {name=l4 lab=VSS}
T {project reference, 100 ua at 20/1} -1040 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -380 0 0 {name=RF
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1000 -410 2 0 {name=l5 lab=ITAIL}
C {devices/lab_pin.sym} -1000 -350 2 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} -1020 -380 0 0 {name=l7 lab=VSS}
T {10k, with cb keeps itail noise off vbn} -1040 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -180 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -210 2 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} -1000 -150 2 0 {name=l9 lab=VSS}
T {0.8 pf} -1040 -135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 40 0 0 {name=MTAIL
W=20
L=1
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 10 2 0 {name=l10 lab=tail1}
C {devices/lab_pin.sym} -1020 40 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} -980 70 2 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -980 40 2 0 {name=l13 lab=VSS}
T {1:1 copy of mref} -1040 85 0 0 0.15 0.15 {}
T {pair cascade} -700 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -60 0 0 {name=M1R
W=1600
L=0.5
nf=160
mult=1
ad=232 as=234.9 pd=1646 ps=1667
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -90 2 0 {name=l14 lab=pg0}
C {devices/lab_pin.sym} -720 -60 0 0 {name=l15 lab=vr1}
C {devices/lab_pin.sym} -680 -30 2 0 {name=l16 lab=tail1}
C {devices/lab_pin.sym} -680 -60 2 0 {name=l17 lab=VSS}
T {widest, keeps the tail near 0.2 v at ss_cold} -740 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -60 0 0 {name=M1C
W=1600
L=0.5
nf=160
mult=1
ad=232 as=234.9 pd=1646 ps=1667
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -90 2 0 {name=l18 lab=tail2}
C {devices/lab_pin.sym} -400 -60 0 0 {name=l19 lab=VCTRL}
C {devices/lab_pin.sym} -360 -30 2 0 {name=l20 lab=tail1}
C {devices/lab_pin.sym} -360 -60 2 0 {name=l21 lab=VSS}
T {matches m1r} -420 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -320 0 0 {name=M2R
W=800
L=0.5
nf=80
mult=1
ad=116 as=118.9 pd=823.2 ps=843.8
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -350 2 0 {name=l22 lab=pg1}
C {devices/lab_pin.sym} -720 -320 0 0 {name=l23 lab=vr2}
C {devices/lab_pin.sym} -680 -290 2 0 {name=l24 lab=tail2}
C {devices/lab_pin.sym} -680 -320 2 0 {name=l25 lab=VSS}
T {weak inversion at 100 ua} -740 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -320 0 0 {name=M2C
W=800
L=0.5
nf=80
mult=1
ad=116 as=118.9 pd=823.2 ps=843.8
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -350 2 0 {name=l26 lab=tail3}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l27 lab=VCTRL}
C {devices/lab_pin.sym} -360 -290 2 0 {name=l28 lab=tail2}
C {devices/lab_pin.sym} -360 -320 2 0 {name=l29 lab=VSS}
T {matches m2r} -420 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -580 0 0 {name=M3R
W=800
L=0.5
nf=80
mult=1
ad=116 as=118.9 pd=823.2 ps=843.8
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -610 2 0 {name=l30 lab=pg2}
C {devices/lab_pin.sym} -720 -580 0 0 {name=l31 lab=vr3}
C {devices/lab_pin.sym} -680 -550 2 0 {name=l32 lab=tail3}
C {devices/lab_pin.sym} -680 -580 2 0 {name=l33 lab=VSS}
T {weak inversion, ib2 below 1 % at 0.8 vdd} -740 -535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -580 0 0 {name=M3C
W=800
L=0.5
nf=80
mult=1
ad=116 as=118.9 pd=823.2 ps=843.8
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -610 2 0 {name=l34 lab=pg3}
C {devices/lab_pin.sym} -400 -580 0 0 {name=l35 lab=VCTRL}
C {devices/lab_pin.sym} -360 -550 2 0 {name=l36 lab=tail3}
C {devices/lab_pin.sym} -360 -580 2 0 {name=l37 lab=VSS}
T {matches m3r} -420 -535 0 0 0.15 0.15 {}
T {output mirrors} -100 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -600 0 0 {name=MD0
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -630 2 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l39 lab=pg0}
C {devices/lab_pin.sym} -40 -570 2 0 {name=l40 lab=pg0}
C {devices/lab_pin.sym} -40 -600 2 0 {name=l41 lab=VDD}
T {0.83 v below vdd at ss_cold} -100 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -600 0 0 {name=MO0
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -630 2 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l43 lab=pg0}
C {devices/lab_pin.sym} 280 -570 2 0 {name=l44 lab=IB0}
C {devices/lab_pin.sym} 280 -600 2 0 {name=l45 lab=VDD}
T {l = 3 holds 1:1 within 3 %} 220 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -380 0 0 {name=MD1
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -410 2 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -80 -380 0 0 {name=l47 lab=pg1}
C {devices/lab_pin.sym} -40 -350 2 0 {name=l48 lab=pg1}
C {devices/lab_pin.sym} -40 -380 2 0 {name=l49 lab=VDD}
T {0.83 v below vdd at ss_cold} -100 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -380 0 0 {name=MO1
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -410 2 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l51 lab=pg1}
C {devices/lab_pin.sym} 280 -350 2 0 {name=l52 lab=IB1}
C {devices/lab_pin.sym} 280 -380 2 0 {name=l53 lab=VDD}
T {l = 3 holds 1:1 within 3 %} 220 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -160 0 0 {name=MD2
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -190 2 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l55 lab=pg2}
C {devices/lab_pin.sym} -40 -130 2 0 {name=l56 lab=pg2}
C {devices/lab_pin.sym} -40 -160 2 0 {name=l57 lab=VDD}
T {0.83 v below vdd at ss_cold} -100 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -160 0 0 {name=MO2
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -190 2 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l59 lab=pg2}
C {devices/lab_pin.sym} 280 -130 2 0 {name=l60 lab=IB2}
C {devices/lab_pin.sym} 280 -160 2 0 {name=l61 lab=VDD}
T {l = 3 holds 1:1 within 3 %} 220 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 60 0 0 {name=MD3
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 30 2 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} -80 60 0 0 {name=l63 lab=pg3}
C {devices/lab_pin.sym} -40 90 2 0 {name=l64 lab=pg3}
C {devices/lab_pin.sym} -40 60 2 0 {name=l65 lab=VDD}
T {0.83 v below vdd at ss_cold} -100 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 60 0 0 {name=MO3
W=300
L=3
nf=30
mult=1
ad=43.5 as=46.4 pd=308.7 ps=329.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 30 2 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 240 60 0 0 {name=l67 lab=pg3}
C {devices/lab_pin.sym} 280 90 2 0 {name=l68 lab=IB3}
C {devices/lab_pin.sym} 280 60 2 0 {name=l69 lab=VDD}
T {l = 3 holds 1:1 within 3 %} 220 105 0 0 0.15 0.15 {}
T {divider, 251 units of 285 ohm, 0.004 vdd each; 25 ua keeps vr1 within 0.15 us} 600 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 260 0 0 {name=RA[107:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 230 2 0 {name=l70 lab=vr1,da[106:0]}
C {devices/lab_pin.sym} 700 290 2 0 {name=l71 lab=da[106:0],VSS}
C {devices/lab_pin.sym} 680 260 0 0 {name=l72 lab=VSS}
T {108 units, vr1 = 0.430 vdd} 660 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 60 0 0 {name=RB[29:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 30 2 0 {name=l73 lab=t0,db[28:0]}
C {devices/lab_pin.sym} 700 90 2 0 {name=l74 lab=db[28:0],vr1}
C {devices/lab_pin.sym} 680 60 0 0 {name=l75 lab=VSS}
T {30 units} 660 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 -140 0 0 {name=RT[6:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -170 2 0 {name=l76 lab=t7,t6,t5,t4,t3,t2,t1}
C {devices/lab_pin.sym} 700 -110 2 0 {name=l77 lab=t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l78 lab=VSS}
T {taps 138 to 145, code 4 = 0.566 vdd} 660 -95 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 -340 0 0 {name=RC[22:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -370 2 0 {name=l79 lab=vr3,dc[21:0]}
C {devices/lab_pin.sym} 700 -310 2 0 {name=l80 lab=dc[21:0],t7}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l81 lab=VSS}
T {23 units} 660 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 -540 0 0 {name=RD[82:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -570 2 0 {name=l82 lab=VDD,dd[81:0]}
C {devices/lab_pin.sym} 700 -510 2 0 {name=l83 lab=dd[81:0],vr3}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l84 lab=VSS}
T {83 units, vr3 = 0.669 vdd} 660 -495 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -540 0 0 {name=CVR1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -570 2 0 {name=l85 lab=vr1}
C {devices/lab_pin.sym} 1000 -510 2 0 {name=l86 lab=VSS}
T {0.8 pf against gate coupling} 960 -495 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -340 0 0 {name=CVR2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -370 2 0 {name=l87 lab=vr2}
C {devices/lab_pin.sym} 1000 -310 2 0 {name=l88 lab=VSS}
T {0.8 pf against gate coupling} 960 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -140 0 0 {name=CVR3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -170 2 0 {name=l89 lab=vr3}
C {devices/lab_pin.sym} 1000 -110 2 0 {name=l90 lab=VSS}
T {0.8 pf against gate coupling} 960 -95 0 0 0.15 0.15 {}
T {trim select} 1300 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPU2
W=0.42
L=10
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -630 2 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1420 -570 2 0 {name=l93 lab=TRIM2}
C {devices/lab_pin.sym} 1420 -600 2 0 {name=l94 lab=VDD}
T {about 1 ua pull-up, code 4 when open} 1360 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -380 0 0 {name=MPD1
W=0.42
L=10
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -410 2 0 {name=l95 lab=TRIM1}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1420 -350 2 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1420 -380 2 0 {name=l98 lab=VSS}
T {about 5 ua pull-down} 1360 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MPD0
W=0.42
L=10
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -190 2 0 {name=l99 lab=TRIM0}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1420 -130 2 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1420 -160 2 0 {name=l102 lab=VSS}
T {about 5 ua pull-down} 1360 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MIP0
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -630 2 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l104 lab=TRIM0}
C {devices/lab_pin.sym} 1720 -570 2 0 {name=l105 lab=trim0_b}
C {devices/lab_pin.sym} 1720 -600 2 0 {name=l106 lab=VDD}
T {select inverter} 1660 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=MIN0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -530 2 0 {name=l107 lab=trim0_b}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l108 lab=TRIM0}
C {devices/lab_pin.sym} 1720 -470 2 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1720 -500 2 0 {name=l110 lab=VSS}
T {minimum size} 1660 -455 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -380 0 0 {name=MIP1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -410 2 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l112 lab=TRIM1}
C {devices/lab_pin.sym} 1720 -350 2 0 {name=l113 lab=trim1_b}
C {devices/lab_pin.sym} 1720 -380 2 0 {name=l114 lab=VDD}
T {select inverter} 1660 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -280 0 0 {name=MIN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -310 2 0 {name=l115 lab=trim1_b}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l116 lab=TRIM1}
C {devices/lab_pin.sym} 1720 -250 2 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1720 -280 2 0 {name=l118 lab=VSS}
T {minimum size} 1660 -235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=MIP2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -190 2 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l120 lab=TRIM2}
C {devices/lab_pin.sym} 1720 -130 2 0 {name=l121 lab=trim2_b}
C {devices/lab_pin.sym} 1720 -160 2 0 {name=l122 lab=VDD}
T {select inverter} 1660 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=MIN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -90 2 0 {name=l123 lab=trim2_b}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l124 lab=TRIM2}
C {devices/lab_pin.sym} 1720 -30 2 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1720 -60 2 0 {name=l126 lab=VSS}
T {minimum size} 1660 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -600 0 0 {name=S0A0N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -630 2 0 {name=l127 lab=m0_0}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l128 lab=trim0_b}
C {devices/lab_pin.sym} 2120 -570 2 0 {name=l129 lab=t0}
C {devices/lab_pin.sym} 2120 -600 2 0 {name=l130 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2060 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -600 0 0 {name=S0A0P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 -630 2 0 {name=l131 lab=t0}
C {devices/lab_pin.sym} 2400 -600 0 0 {name=l132 lab=TRIM0}
C {devices/lab_pin.sym} 2440 -570 2 0 {name=l133 lab=m0_0}
C {devices/lab_pin.sym} 2440 -600 2 0 {name=l134 lab=VDD}
T {lvt, twice the nfet width} 2380 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -400 0 0 {name=S0B0N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -430 2 0 {name=l135 lab=m0_0}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l136 lab=TRIM0}
C {devices/lab_pin.sym} 2120 -370 2 0 {name=l137 lab=t1}
C {devices/lab_pin.sym} 2120 -400 2 0 {name=l138 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2060 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -400 0 0 {name=S0B0P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 -430 2 0 {name=l139 lab=t1}
C {devices/lab_pin.sym} 2400 -400 0 0 {name=l140 lab=trim0_b}
C {devices/lab_pin.sym} 2440 -370 2 0 {name=l141 lab=m0_0}
C {devices/lab_pin.sym} 2440 -400 2 0 {name=l142 lab=VDD}
T {lvt, twice the nfet width} 2380 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -200 0 0 {name=S0A1N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -230 2 0 {name=l143 lab=m0_1}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l144 lab=trim0_b}
C {devices/lab_pin.sym} 2120 -170 2 0 {name=l145 lab=t2}
C {devices/lab_pin.sym} 2120 -200 2 0 {name=l146 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2060 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -200 0 0 {name=S0A1P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 -230 2 0 {name=l147 lab=t2}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=l148 lab=TRIM0}
C {devices/lab_pin.sym} 2440 -170 2 0 {name=l149 lab=m0_1}
C {devices/lab_pin.sym} 2440 -200 2 0 {name=l150 lab=VDD}
T {lvt, twice the nfet width} 2380 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=S0B1N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l151 lab=m0_1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l152 lab=TRIM0}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l153 lab=t3}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l154 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2060 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 0 0 0 {name=S0B1P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 -30 2 0 {name=l155 lab=t3}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l156 lab=trim0_b}
C {devices/lab_pin.sym} 2440 30 2 0 {name=l157 lab=m0_1}
C {devices/lab_pin.sym} 2440 0 2 0 {name=l158 lab=VDD}
T {lvt, twice the nfet width} 2380 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=S0A2N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 170 2 0 {name=l159 lab=m0_2}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l160 lab=trim0_b}
C {devices/lab_pin.sym} 2120 230 2 0 {name=l161 lab=t4}
C {devices/lab_pin.sym} 2120 200 2 0 {name=l162 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2060 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 200 0 0 {name=S0A2P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 170 2 0 {name=l163 lab=t4}
C {devices/lab_pin.sym} 2400 200 0 0 {name=l164 lab=TRIM0}
C {devices/lab_pin.sym} 2440 230 2 0 {name=l165 lab=m0_2}
C {devices/lab_pin.sym} 2440 200 2 0 {name=l166 lab=VDD}
T {lvt, twice the nfet width} 2380 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=S0B2N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 370 2 0 {name=l167 lab=m0_2}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l168 lab=TRIM0}
C {devices/lab_pin.sym} 2120 430 2 0 {name=l169 lab=t5}
C {devices/lab_pin.sym} 2120 400 2 0 {name=l170 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2060 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 400 0 0 {name=S0B2P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 370 2 0 {name=l171 lab=t5}
C {devices/lab_pin.sym} 2400 400 0 0 {name=l172 lab=trim0_b}
C {devices/lab_pin.sym} 2440 430 2 0 {name=l173 lab=m0_2}
C {devices/lab_pin.sym} 2440 400 2 0 {name=l174 lab=VDD}
T {lvt, twice the nfet width} 2380 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=S0A3N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 2 0 {name=l175 lab=m0_3}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l176 lab=trim0_b}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l177 lab=t6}
C {devices/lab_pin.sym} 2120 600 2 0 {name=l178 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2060 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 600 0 0 {name=S0A3P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 570 2 0 {name=l179 lab=t6}
C {devices/lab_pin.sym} 2400 600 0 0 {name=l180 lab=TRIM0}
C {devices/lab_pin.sym} 2440 630 2 0 {name=l181 lab=m0_3}
C {devices/lab_pin.sym} 2440 600 2 0 {name=l182 lab=VDD}
T {lvt, twice the nfet width} 2380 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -600 0 0 {name=S0B3N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -630 2 0 {name=l183 lab=m0_3}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l184 lab=TRIM0}
C {devices/lab_pin.sym} 2820 -570 2 0 {name=l185 lab=t7}
C {devices/lab_pin.sym} 2820 -600 2 0 {name=l186 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2760 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -600 0 0 {name=S0B3P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -630 2 0 {name=l187 lab=t7}
C {devices/lab_pin.sym} 3100 -600 0 0 {name=l188 lab=trim0_b}
C {devices/lab_pin.sym} 3140 -570 2 0 {name=l189 lab=m0_3}
C {devices/lab_pin.sym} 3140 -600 2 0 {name=l190 lab=VDD}
T {lvt, twice the nfet width} 3080 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -400 0 0 {name=S1A0N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -430 2 0 {name=l191 lab=m1_0}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l192 lab=trim1_b}
C {devices/lab_pin.sym} 2820 -370 2 0 {name=l193 lab=m0_0}
C {devices/lab_pin.sym} 2820 -400 2 0 {name=l194 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2760 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -400 0 0 {name=S1A0P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -430 2 0 {name=l195 lab=m0_0}
C {devices/lab_pin.sym} 3100 -400 0 0 {name=l196 lab=TRIM1}
C {devices/lab_pin.sym} 3140 -370 2 0 {name=l197 lab=m1_0}
C {devices/lab_pin.sym} 3140 -400 2 0 {name=l198 lab=VDD}
T {lvt, twice the nfet width} 3080 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -200 0 0 {name=S1B0N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -230 2 0 {name=l199 lab=m1_0}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l200 lab=TRIM1}
C {devices/lab_pin.sym} 2820 -170 2 0 {name=l201 lab=m0_1}
C {devices/lab_pin.sym} 2820 -200 2 0 {name=l202 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2760 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -200 0 0 {name=S1B0P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -230 2 0 {name=l203 lab=m0_1}
C {devices/lab_pin.sym} 3100 -200 0 0 {name=l204 lab=trim1_b}
C {devices/lab_pin.sym} 3140 -170 2 0 {name=l205 lab=m1_0}
C {devices/lab_pin.sym} 3140 -200 2 0 {name=l206 lab=VDD}
T {lvt, twice the nfet width} 3080 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=S1A1N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l207 lab=m1_1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l208 lab=trim1_b}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l209 lab=m0_2}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l210 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 0 0 0 {name=S1A1P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -30 2 0 {name=l211 lab=m0_2}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l212 lab=TRIM1}
C {devices/lab_pin.sym} 3140 30 2 0 {name=l213 lab=m1_1}
C {devices/lab_pin.sym} 3140 0 2 0 {name=l214 lab=VDD}
T {lvt, twice the nfet width} 3080 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=S1B1N
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 170 2 0 {name=l215 lab=m1_1}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l216 lab=TRIM1}
C {devices/lab_pin.sym} 2820 230 2 0 {name=l217 lab=m0_3}
C {devices/lab_pin.sym} 2820 200 2 0 {name=l218 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2760 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 200 0 0 {name=S1B1P
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 170 2 0 {name=l219 lab=m0_3}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l220 lab=trim1_b}
C {devices/lab_pin.sym} 3140 230 2 0 {name=l221 lab=m1_1}
C {devices/lab_pin.sym} 3140 200 2 0 {name=l222 lab=VDD}
T {lvt, twice the nfet width} 3080 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=S2AN
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 370 2 0 {name=l223 lab=vr2}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l224 lab=trim2_b}
C {devices/lab_pin.sym} 2820 430 2 0 {name=l225 lab=m1_0}
C {devices/lab_pin.sym} 2820 400 2 0 {name=l226 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2760 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 400 0 0 {name=S2AP
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 370 2 0 {name=l227 lab=m1_0}
C {devices/lab_pin.sym} 3100 400 0 0 {name=l228 lab=TRIM2}
C {devices/lab_pin.sym} 3140 430 2 0 {name=l229 lab=vr2}
C {devices/lab_pin.sym} 3140 400 2 0 {name=l230 lab=VDD}
T {lvt, twice the nfet width} 3080 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=S2BN
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 570 2 0 {name=l231 lab=vr2}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l232 lab=TRIM2}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l233 lab=m1_1}
C {devices/lab_pin.sym} 2820 600 2 0 {name=l234 lab=VSS}
T {lvt, conducts at 0.56 vdd at ss_cold} 2760 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 600 0 0 {name=S2BP
W=2
L=0.35
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 570 2 0 {name=l235 lab=m1_1}
C {devices/lab_pin.sym} 3100 600 0 0 {name=l236 lab=trim2_b}
C {devices/lab_pin.sym} 3140 630 2 0 {name=l237 lab=vr2}
C {devices/lab_pin.sym} 3140 600 2 0 {name=l238 lab=VDD}
T {lvt, twice the nfet width} 3080 645 0 0 0.15 0.15 {}
T {wire estimates} 600 400 0 0 0.25 0.25 {}
C {devices/capa.sym} 700 540 0 0 {name=CW0
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 700 510 2 0 {name=l239 lab=VCTRL}
C {devices/lab_pin.sym} 700 570 2 0 {name=l240 lab=VSS}
T {wire estimate} 660 585 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 540 0 0 {name=CW1
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 900 510 2 0 {name=l241 lab=VBN}
C {devices/lab_pin.sym} 900 570 2 0 {name=l242 lab=VSS}
T {wire estimate} 860 585 0 0 0.15 0.15 {}
C {devices/capa.sym} 1100 540 0 0 {name=CW2
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1100 510 2 0 {name=l243 lab=vr2}
C {devices/lab_pin.sym} 1100 570 2 0 {name=l244 lab=VSS}
T {wire estimate} 1060 585 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 540 0 0 {name=CW3
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 1300 510 2 0 {name=l245 lab=IB0}
C {devices/lab_pin.sym} 1300 570 2 0 {name=l246 lab=VSS}
T {wire estimate} 1260 585 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 540 0 0 {name=CW4
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 1500 510 2 0 {name=l247 lab=IB1}
C {devices/lab_pin.sym} 1500 570 2 0 {name=l248 lab=VSS}
T {wire estimate} 1460 585 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 540 0 0 {name=CW5
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 1700 510 2 0 {name=l249 lab=IB2}
C {devices/lab_pin.sym} 1700 570 2 0 {name=l250 lab=VSS}
T {wire estimate} 1660 585 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 540 0 0 {name=CW6
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 1900 510 2 0 {name=l251 lab=IB3}
C {devices/lab_pin.sym} 1900 570 2 0 {name=l252 lab=VSS}
T {wire estimate} 1860 585 0 0 0.15 0.15 {}
