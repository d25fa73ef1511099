.subckt mixer_input INP INN VDD VSS

* gate bias, a 1:10 replica of one input device over 0.3 V of res_high_po
ibias VDD VMB 50u
XMBR VMB VMB VRS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
XRS VRS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=12 mult=1 m=1
XCMB VMB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* tail mirror, 1:20
itail VDD VTG 50u
XMTR VTG VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0

* input coupling, one per gate
XCIP GIP INP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCIN GIN INN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCQP GQP INP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCQN GQN INN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XRIP GIP VMB VSS sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XRIN GIN VMB VSS sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XRQP GQP VMB VSS sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XRQN GQN VMB VSS sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1

* I transconductor, drains on the switching quad (held at VDD here)
XMIP VDD GIP TI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0
XMIN VDD GIN TI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0
XMTI TI VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0

* Q transconductor
XMQP VDD GQP TQ VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0
XMQN VDD GQN TQ VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0
XMTQ TQ VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0
.ends
