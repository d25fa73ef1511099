v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -700 -260 0 0 {name=p2 lab=OUTP}
C {devices/iopin.sym} -700 -220 0 0 {name=p3 lab=OUTN}
C {devices/iopin.sym} -700 -180 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -700 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -700 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RLN
W=5.73
L=1.85
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=OUTN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
T {4 legs of 178 ohm, 44 ohm: the gain at ss_cold sets it} 20 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RLP
W=5.73
L=1.85
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=VSS}
T {same as RLN} 320 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=480
L=0.15
nf=96
mult=1
ad=69.6
pd=507.84
as=71.05
ps=518.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=G1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
T {gm/Id 18 at 2 mA} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W=480
L=0.15
nf=96
mult=1
ad=69.6
pd=507.84
as=71.05
ps=518.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=VB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=VSS}
T {matches M1, separate draw} 360 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M3
W=800
L=1
nf=160
mult=1
ad=116
pd=846.4
as=117.45
ps=856.98
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 170 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 130 200 0 0 {name=l16 lab=VBN}
C {devices/lab_pin.sym} 170 230 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 170 200 0 1 {name=l18 lab=VSS}
T {40:1 of the reference diode, 4.0 mA} 210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 0 0 0 {name=CB
W=55
L=55
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l19 lab=G1}
C {devices/lab_pin.sym} -250 30 0 0 {name=l20 lab=IN}
T {6 pF, loss under 0.6 dB, bottom plate on IN} -230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 0 0 0 {name=RG
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -450 -30 0 0 {name=l21 lab=G1}
C {devices/lab_pin.sym} -450 30 0 0 {name=l22 lab=VB}
C {devices/lab_pin.sym} -470 0 0 0 {name=l23 lab=VSS}
T {10 kohm, quiet against the 55 ohm of IN} -430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RB1
W=0.69
L=33
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l25 lab=VB}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 lab=VSS}
T {15.7 kohm, a third of RB2 plus RB3} 620 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -150 0 0 {name=RB2
W=0.69
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l27 lab=VB}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l28 lab=VMID}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l29 lab=VSS}
T {VB at 0.75 VDD keeps the tail saturated} 620 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RB3
W=0.69
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l30 lab=VMID}
C {devices/lab_pin.sym} 600 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l32 lab=VSS}
T {23.5 kohm, as RB2} 620 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CD
W=45
L=45
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l33 lab=VB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l34 lab=VSS}
T {4 pF holds M2 gate at AC ground} 820 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -300 0 0 {name=CWP
m=1
value=30f
lvs_ignore=open}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 950 -300 0 0 {name=CWN
m=1
value=30f
lvs_ignore=open}
C {devices/lab_pin.sym} 950 -330 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 950 -270 0 0 {name=l38 lab=VSS}
T {wire estimate, 150 um to the mixers} 820 -250 0 0 0.2 0.2 {}
T {wire estimate, as CWP} 970 -250 0 0 0.2 0.2 {}
