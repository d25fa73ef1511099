* three fingers of one transistor, one drawn the other way round, and one other device
.subckt block A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=0.5
X3 A B B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 A VSS VSS sky130_fd_pr__res_high_po_5p73 l=3.75
C0 A VSS 1.5f
.ends
