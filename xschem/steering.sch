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
T {reference and tails} -1100 -760 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} -980 -630 2 0 {name=ln1 lab=ITAIL}
C {devices/lab_pin.sym} -1020 -600 0 0 {name=ln2 lab=ITAIL}
C {devices/lab_pin.sym} -980 -570 2 0 {name=ln3 lab=VSS}
C {devices/lab_pin.sym} -980 -600 2 0 {name=ln4 lab=VSS}
T {project reference, 100 ua at 20/1} -1040 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -380 0 0 {name=RF
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1000 -410 2 0 {name=ln5 lab=ITAIL}
C {devices/lab_pin.sym} -1000 -350 2 0 {name=ln6 lab=VBN}
C {devices/lab_pin.sym} -1020 -380 0 0 {name=ln7 lab=VSS}
T {10k, with cb keeps itail noise off vbn} -1040 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -180 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -210 2 0 {name=ln8 lab=VBN}
C {devices/lab_pin.sym} -1000 -150 2 0 {name=ln9 lab=VSS}
T {0.8 pf} -1040 -135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 40 0 0 {name=MTAIL
W=80
L=1
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 10 2 0 {name=ln10 lab=tail1}
C {devices/lab_pin.sym} -1020 40 0 0 {name=ln11 lab=vbt}
C {devices/lab_pin.sym} -980 70 2 0 {name=ln12 lab=VSS}
C {devices/lab_pin.sym} -980 40 2 0 {name=ln13 lab=VSS}
T {4:1 of mrt, saturated with the tail near 0.1 v} -1040 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 40 0 0 {name=MRT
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
C {devices/lab_pin.sym} -1280 10 2 0 {name=ln14 lab=vbt}
C {devices/lab_pin.sym} -1320 40 0 0 {name=ln15 lab=vbt}
C {devices/lab_pin.sym} -1280 70 2 0 {name=ln16 lab=VSS}
C {devices/lab_pin.sym} -1280 40 2 0 {name=ln17 lab=VSS}
T {diode at a quarter of the tail current} -1340 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -180 0 0 {name=MPT
W=20
L=1
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1280 -210 2 0 {name=ln18 lab=VDD}
C {devices/lab_pin.sym} -1320 -180 0 0 {name=ln19 lab=vpt}
C {devices/lab_pin.sym} -1280 -150 2 0 {name=ln20 lab=vbt}
C {devices/lab_pin.sym} -1280 -180 2 0 {name=ln21 lab=VDD}
T {feeds mrt} -1340 -135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -400 0 0 {name=MPD
W=20
L=1
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1280 -430 2 0 {name=ln22 lab=VDD}
C {devices/lab_pin.sym} -1320 -400 0 0 {name=ln23 lab=vpt}
C {devices/lab_pin.sym} -1280 -370 2 0 {name=ln24 lab=vpt}
C {devices/lab_pin.sym} -1280 -400 2 0 {name=ln25 lab=VDD}
T {diode, matches mpt} -1340 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -620 0 0 {name=MNT
W=5
L=1
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1280 -650 2 0 {name=ln26 lab=vpt}
C {devices/lab_pin.sym} -1320 -620 0 0 {name=ln27 lab=VBN}
C {devices/lab_pin.sym} -1280 -590 2 0 {name=ln28 lab=VSS}
C {devices/lab_pin.sym} -1280 -620 2 0 {name=ln29 lab=VSS}
T {0.25 of mref, 25 ua} -1340 -575 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 260 0 0 {name=MTB
W=1.8
L=1
nf=1
mult=1
ad=0.522 as=0.522 pd=4.18 ps=4.18
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 230 2 0 {name=ln30 lab=tailb}
C {devices/lab_pin.sym} -1020 260 0 0 {name=ln31 lab=VBN}
C {devices/lab_pin.sym} -980 290 2 0 {name=ln32 lab=VSS}
C {devices/lab_pin.sym} -980 260 2 0 {name=ln33 lab=VSS}
T {0.09 of mref, 9 ua head boost} -1040 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 480 0 0 {name=MS0
W=4
L=1
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 450 2 0 {name=ln34 lab=g0}
C {devices/lab_pin.sym} -1020 480 0 0 {name=ln35 lab=VBN}
C {devices/lab_pin.sym} -980 510 2 0 {name=ln36 lab=VSS}
C {devices/lab_pin.sym} -980 480 2 0 {name=ln37 lab=VSS}
T {0.2 of mref, 20 ua for the follower} -1040 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 700 0 0 {name=MS1
W=4
L=1
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 670 2 0 {name=ln38 lab=g1}
C {devices/lab_pin.sym} -1020 700 0 0 {name=ln39 lab=VBN}
C {devices/lab_pin.sym} -980 730 2 0 {name=ln40 lab=VSS}
C {devices/lab_pin.sym} -980 700 2 0 {name=ln41 lab=VSS}
T {0.2 of mref, 20 ua for the follower} -1040 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 920 0 0 {name=MS2
W=4
L=1
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 890 2 0 {name=ln42 lab=g2}
C {devices/lab_pin.sym} -1020 920 0 0 {name=ln43 lab=VBN}
C {devices/lab_pin.sym} -980 950 2 0 {name=ln44 lab=VSS}
C {devices/lab_pin.sym} -980 920 2 0 {name=ln45 lab=VSS}
T {0.2 of mref, 20 ua for the follower} -1040 965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1140 0 0 {name=MS3
W=4
L=1
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 1110 2 0 {name=ln46 lab=g3}
C {devices/lab_pin.sym} -1020 1140 0 0 {name=ln47 lab=VBN}
C {devices/lab_pin.sym} -980 1170 2 0 {name=ln48 lab=VSS}
C {devices/lab_pin.sym} -980 1140 2 0 {name=ln49 lab=VSS}
T {0.2 of mref, 20 ua for the follower} -1040 1185 0 0 0.15 0.15 {}
T {pair cascade} -700 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -60 0 0 {name=M1AR
W=1600
L=0.5
nf=160
mult=1
ad=232.0 as=234.9 pd=1646.4 ps=1666.98
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -90 2 0 {name=ln50 lab=pg0}
C {devices/lab_pin.sym} -720 -60 0 0 {name=ln51 lab=vr1a}
C {devices/lab_pin.sym} -680 -30 2 0 {name=ln52 lab=tail1}
C {devices/lab_pin.sym} -680 -60 2 0 {name=ln53 lab=VSS}
T {widest, keeps the tail near 0.2 v at ss_cold} -740 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -60 0 0 {name=M1AC
W=1600
L=0.5
nf=160
mult=1
ad=232.0 as=234.9 pd=1646.4 ps=1666.98
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -90 2 0 {name=ln54 lab=tail1b}
C {devices/lab_pin.sym} -400 -60 0 0 {name=ln55 lab=VCTRL}
C {devices/lab_pin.sym} -360 -30 2 0 {name=ln56 lab=tail1}
C {devices/lab_pin.sym} -360 -60 2 0 {name=ln57 lab=VSS}
T {matches m1ar} -420 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -320 0 0 {name=M1BR
W=1600
L=0.5
nf=160
mult=1
ad=232.0 as=234.9 pd=1646.4 ps=1666.98
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -350 2 0 {name=ln58 lab=pg0}
C {devices/lab_pin.sym} -720 -320 0 0 {name=ln59 lab=vr1b}
C {devices/lab_pin.sym} -680 -290 2 0 {name=ln60 lab=tail1b}
C {devices/lab_pin.sym} -680 -320 2 0 {name=ln61 lab=VSS}
T {second head pair, sharpens cell 1 turn-on} -740 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -320 0 0 {name=M1BC
W=1600
L=0.5
nf=160
mult=1
ad=232.0 as=234.9 pd=1646.4 ps=1666.98
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -350 2 0 {name=ln62 lab=tail2}
C {devices/lab_pin.sym} -400 -320 0 0 {name=ln63 lab=VCTRL}
C {devices/lab_pin.sym} -360 -290 2 0 {name=ln64 lab=tail1b}
C {devices/lab_pin.sym} -360 -320 2 0 {name=ln65 lab=VSS}
T {matches m1br} -420 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -580 0 0 {name=M2R
W=800
L=0.5
nf=80
mult=1
ad=116.0 as=118.9 pd=823.2 ps=843.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -610 2 0 {name=ln66 lab=pg1}
C {devices/lab_pin.sym} -720 -580 0 0 {name=ln67 lab=vr2}
C {devices/lab_pin.sym} -680 -550 2 0 {name=ln68 lab=tail2}
C {devices/lab_pin.sym} -680 -580 2 0 {name=ln69 lab=VSS}
T {weak inversion at 100 ua} -740 -535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -580 0 0 {name=M2C
W=800
L=0.5
nf=80
mult=1
ad=116.0 as=118.9 pd=823.2 ps=843.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -610 2 0 {name=ln70 lab=tail3}
C {devices/lab_pin.sym} -400 -580 0 0 {name=ln71 lab=vca}
C {devices/lab_pin.sym} -360 -550 2 0 {name=ln72 lab=tail2}
C {devices/lab_pin.sym} -360 -580 2 0 {name=ln73 lab=VSS}
T {matches m2r} -420 -535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -840 0 0 {name=M3R
W=800
L=0.5
nf=80
mult=1
ad=116.0 as=118.9 pd=823.2 ps=843.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -870 2 0 {name=ln74 lab=pg2}
C {devices/lab_pin.sym} -720 -840 0 0 {name=ln75 lab=vr3}
C {devices/lab_pin.sym} -680 -810 2 0 {name=ln76 lab=tail3}
C {devices/lab_pin.sym} -680 -840 2 0 {name=ln77 lab=VSS}
T {weak inversion at 100 ua} -740 -795 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -840 0 0 {name=M3C
W=800
L=0.5
nf=80
mult=1
ad=116.0 as=118.9 pd=823.2 ps=843.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -870 2 0 {name=ln78 lab=pg3}
C {devices/lab_pin.sym} -400 -840 0 0 {name=ln79 lab=vca}
C {devices/lab_pin.sym} -360 -810 2 0 {name=ln80 lab=tail3}
C {devices/lab_pin.sym} -360 -840 2 0 {name=ln81 lab=VSS}
T {matches m3r} -420 -795 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 200 0 0 {name=M0R
W=120
L=0.5
nf=12
mult=1
ad=17.4 as=20.3 pd=123.48 ps=144.06
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 170 2 0 {name=ln82 lab=pg0}
C {devices/lab_pin.sym} -720 200 0 0 {name=ln83 lab=vr0}
C {devices/lab_pin.sym} -680 230 2 0 {name=ln84 lab=tailb}
C {devices/lab_pin.sym} -680 200 2 0 {name=ln85 lab=VSS}
T {head boost into ib0 below vr0} -740 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 200 0 0 {name=M0C
W=120
L=0.5
nf=12
mult=1
ad=17.4 as=20.3 pd=123.48 ps=144.06
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 170 2 0 {name=ln86 lab=VDD}
C {devices/lab_pin.sym} -400 200 0 0 {name=ln87 lab=VCTRL}
C {devices/lab_pin.sym} -360 230 2 0 {name=ln88 lab=tailb}
C {devices/lab_pin.sym} -360 200 2 0 {name=ln89 lab=VSS}
T {matches m0r, returns to vdd} -420 245 0 0 0.15 0.15 {}
T {control attenuator for pairs 2 and 3} -700 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -700 520 0 0 {name=RCA[8:0]
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -700 490 2 0 {name=ln90 lab=VCTRL,ca[7:0]}
C {devices/lab_pin.sym} -700 550 2 0 {name=ln91 lab=ca[7:0],vca}
C {devices/lab_pin.sym} -720 520 0 0 {name=ln92 lab=VSS}
T {9 units, 0.64 of vctrl reaches vca} -740 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -700 700 0 0 {name=RCB[15:0]
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -700 670 2 0 {name=ln93 lab=vca,cb[14:0]}
C {devices/lab_pin.sym} -700 730 2 0 {name=ln94 lab=cb[14:0],vb}
C {devices/lab_pin.sym} -720 700 0 0 {name=ln95 lab=VSS}
T {16 units to vb = 0.62 vdd} -740 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 620 0 0 {name=CVCA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 590 2 0 {name=ln96 lab=vca}
C {devices/lab_pin.sym} -380 650 2 0 {name=ln97 lab=VSS}
T {0.8 pf against gate coupling} -420 665 0 0 0.15 0.15 {}
T {output mirrors, pfet_01v8 with a follower level shift} -100 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -840 0 0 {name=MD0
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -870 2 0 {name=ln98 lab=VDD}
C {devices/lab_pin.sym} -80 -840 0 0 {name=ln99 lab=g0}
C {devices/lab_pin.sym} -40 -810 2 0 {name=ln100 lab=pg0}
C {devices/lab_pin.sym} -40 -840 2 0 {name=ln101 lab=VDD}
T {gate 0.5 v below the drain, so pg sits high} -100 -795 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -840 0 0 {name=MO0
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -870 2 0 {name=ln102 lab=VDD}
C {devices/lab_pin.sym} 240 -840 0 0 {name=ln103 lab=g0}
C {devices/lab_pin.sym} 280 -810 2 0 {name=ln104 lab=IB0}
C {devices/lab_pin.sym} 280 -840 2 0 {name=ln105 lab=VDD}
T {matches md0, 1:1} 220 -795 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -840 0 0 {name=MF0
W=4
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -870 2 0 {name=ln106 lab=VDD}
C {devices/lab_pin.sym} 560 -840 0 0 {name=ln107 lab=pg0}
C {devices/lab_pin.sym} 600 -810 2 0 {name=ln108 lab=g0}
C {devices/lab_pin.sym} 600 -840 2 0 {name=ln109 lab=VSS}
T {follower, lvt keeps the shift near 0.5 v} 540 -795 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -580 0 0 {name=MD1
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -610 2 0 {name=ln110 lab=VDD}
C {devices/lab_pin.sym} -80 -580 0 0 {name=ln111 lab=g1}
C {devices/lab_pin.sym} -40 -550 2 0 {name=ln112 lab=pg1}
C {devices/lab_pin.sym} -40 -580 2 0 {name=ln113 lab=VDD}
T {gate 0.5 v below the drain, so pg sits high} -100 -535 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -580 0 0 {name=MO1
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -610 2 0 {name=ln114 lab=VDD}
C {devices/lab_pin.sym} 240 -580 0 0 {name=ln115 lab=g1}
C {devices/lab_pin.sym} 280 -550 2 0 {name=ln116 lab=IB1}
C {devices/lab_pin.sym} 280 -580 2 0 {name=ln117 lab=VDD}
T {matches md1, 1:1} 220 -535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -580 0 0 {name=MF1
W=4
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -610 2 0 {name=ln118 lab=VDD}
C {devices/lab_pin.sym} 560 -580 0 0 {name=ln119 lab=pg1}
C {devices/lab_pin.sym} 600 -550 2 0 {name=ln120 lab=g1}
C {devices/lab_pin.sym} 600 -580 2 0 {name=ln121 lab=VSS}
T {follower, lvt keeps the shift near 0.5 v} 540 -535 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -320 0 0 {name=MD2
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -350 2 0 {name=ln122 lab=VDD}
C {devices/lab_pin.sym} -80 -320 0 0 {name=ln123 lab=g2}
C {devices/lab_pin.sym} -40 -290 2 0 {name=ln124 lab=pg2}
C {devices/lab_pin.sym} -40 -320 2 0 {name=ln125 lab=VDD}
T {gate 0.5 v below the drain, so pg sits high} -100 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -320 0 0 {name=MO2
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -350 2 0 {name=ln126 lab=VDD}
C {devices/lab_pin.sym} 240 -320 0 0 {name=ln127 lab=g2}
C {devices/lab_pin.sym} 280 -290 2 0 {name=ln128 lab=IB2}
C {devices/lab_pin.sym} 280 -320 2 0 {name=ln129 lab=VDD}
T {matches md2, 1:1} 220 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -320 0 0 {name=MF2
W=4
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -350 2 0 {name=ln130 lab=VDD}
C {devices/lab_pin.sym} 560 -320 0 0 {name=ln131 lab=pg2}
C {devices/lab_pin.sym} 600 -290 2 0 {name=ln132 lab=g2}
C {devices/lab_pin.sym} 600 -320 2 0 {name=ln133 lab=VSS}
T {follower, lvt keeps the shift near 0.5 v} 540 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -60 0 0 {name=MD3
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -90 2 0 {name=ln134 lab=VDD}
C {devices/lab_pin.sym} -80 -60 0 0 {name=ln135 lab=g3}
C {devices/lab_pin.sym} -40 -30 2 0 {name=ln136 lab=pg3}
C {devices/lab_pin.sym} -40 -60 2 0 {name=ln137 lab=VDD}
T {gate 0.5 v below the drain, so pg sits high} -100 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -60 0 0 {name=MO3
W=80
L=2
nf=8
mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -90 2 0 {name=ln138 lab=VDD}
C {devices/lab_pin.sym} 240 -60 0 0 {name=ln139 lab=g3}
C {devices/lab_pin.sym} 280 -30 2 0 {name=ln140 lab=IB3}
C {devices/lab_pin.sym} 280 -60 2 0 {name=ln141 lab=VDD}
T {matches md3, 1:1} 220 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -60 0 0 {name=MF3
W=4
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -90 2 0 {name=ln142 lab=VDD}
C {devices/lab_pin.sym} 560 -60 0 0 {name=ln143 lab=pg3}
C {devices/lab_pin.sym} 600 -30 2 0 {name=ln144 lab=g3}
C {devices/lab_pin.sym} 600 -60 2 0 {name=ln145 lab=VSS}
T {follower, lvt keeps the shift near 0.5 v} 540 -15 0 0 0.15 0.15 {}
T {divider, 250 units of about 330 ohm across vdd, 0.004 vdd each} 800 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RA[105:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 370 2 0 {name=ln146 lab=vr1a,da[104:0]}
C {devices/lab_pin.sym} 900 430 2 0 {name=ln147 lab=da[104:0],VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=ln148 lab=VSS}
T {106 units, vr1a = 0.424 vdd} 860 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RB[3:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 170 2 0 {name=ln149 lab=vr1b,db[2:0]}
C {devices/lab_pin.sym} 900 230 2 0 {name=ln150 lab=db[2:0],vr1a}
C {devices/lab_pin.sym} 880 200 0 0 {name=ln151 lab=VSS}
T {4 units, vr1b = 0.440 vdd} 860 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RC[4:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 2 0 {name=ln152 lab=vr0,dc[3:0]}
C {devices/lab_pin.sym} 900 30 2 0 {name=ln153 lab=dc[3:0],vr1b}
C {devices/lab_pin.sym} 880 0 0 0 {name=ln154 lab=VSS}
T {5 units, vr0 = 0.460 vdd} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=RD[25:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -230 2 0 {name=ln155 lab=t0,dd[24:0]}
C {devices/lab_pin.sym} 900 -170 2 0 {name=ln156 lab=dd[24:0],vr0}
C {devices/lab_pin.sym} 880 -200 0 0 {name=ln157 lab=VSS}
T {26 units, t0 = 0.564 vdd} 860 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RTA[6:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -230 2 0 {name=ln158 lab=t7,t6,t5,t4,t3,t2,t1}
C {devices/lab_pin.sym} 1100 -170 2 0 {name=ln159 lab=t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=ln160 lab=VSS}
T {trim taps, two units in parallel each} 1060 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=RTB[6:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -230 2 0 {name=ln161 lab=t7,t6,t5,t4,t3,t2,t1}
C {devices/lab_pin.sym} 1300 -170 2 0 {name=ln162 lab=t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=ln163 lab=VSS}
T {half a unit a code, 0.0031 vdd of vctrl} 1260 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=RE[9:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -430 2 0 {name=ln164 lab=de_half,de[8:0]}
C {devices/lab_pin.sym} 900 -370 2 0 {name=ln165 lab=de[8:0],t7}
C {devices/lab_pin.sym} 880 -400 0 0 {name=ln166 lab=VSS}
T {10 units} 860 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -400 0 0 {name=REA
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -430 2 0 {name=ln167 lab=vb}
C {devices/lab_pin.sym} 1100 -370 2 0 {name=ln168 lab=de_half}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=ln169 lab=VSS}
T {half unit to vb = 0.620 vdd} 1060 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=REB
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -430 2 0 {name=ln170 lab=vb}
C {devices/lab_pin.sym} 1300 -370 2 0 {name=ln171 lab=de_half}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=ln172 lab=VSS}
T {parallel with rea} 1260 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -600 0 0 {name=RG[6:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -630 2 0 {name=ln173 lab=vr3,dg[5:0]}
C {devices/lab_pin.sym} 900 -570 2 0 {name=ln174 lab=dg[5:0],vb}
C {devices/lab_pin.sym} 880 -600 0 0 {name=ln175 lab=VSS}
T {7 units, vr3 = 0.648 vdd} 860 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -800 0 0 {name=RH[87:0]
W=5.73
L=3.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -830 2 0 {name=ln176 lab=VDD,dh[86:0]}
C {devices/lab_pin.sym} 900 -770 2 0 {name=ln177 lab=dh[86:0],vr3}
C {devices/lab_pin.sym} 880 -800 0 0 {name=ln178 lab=VSS}
T {88 units} 860 -755 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CVR1A model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 2 0 {name=ln179 lab=vr1a}
C {devices/lab_pin.sym} 1500 430 2 0 {name=ln180 lab=VSS}
T {0.8 pf against gate coupling} 1460 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CVR1B model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 2 0 {name=ln181 lab=vr1b}
C {devices/lab_pin.sym} 1500 230 2 0 {name=ln182 lab=VSS}
T {0.8 pf against gate coupling} 1460 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CVR0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 2 0 {name=ln183 lab=vr0}
C {devices/lab_pin.sym} 1500 30 2 0 {name=ln184 lab=VSS}
T {0.8 pf against gate coupling} 1460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=CVR2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 2 0 {name=ln185 lab=vr2}
C {devices/lab_pin.sym} 1500 -170 2 0 {name=ln186 lab=VSS}
T {0.8 pf against gate coupling} 1460 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 2 0 {name=ln187 lab=vb}
C {devices/lab_pin.sym} 1500 -370 2 0 {name=ln188 lab=VSS}
T {0.8 pf, quiet end of the attenuator} 1460 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CVR3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 2 0 {name=ln189 lab=vr3}
C {devices/lab_pin.sym} 1500 -570 2 0 {name=ln190 lab=VSS}
T {0.8 pf against gate coupling} 1460 -555 0 0 0.15 0.15 {}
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
