* areas and perimeters written with scale suffixes, as Magic does for large values
.subckt block A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=356.7 ps=2.53134k w=10 l=0.5
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1450m pd=10.29 as=356.7 ps=2.53134k w=10 l=0.5
.ends
