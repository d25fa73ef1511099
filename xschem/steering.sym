v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 -80 100 -80 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VCTRL dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM2 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM1 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM0 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ITAIL dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VBN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IB0 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=IB1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IB2 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=IB3 dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -155 0 0 0.2 0.2 {}
T {VCTRL} -75 -86 0 0 0.15 0.15 {}
T {TRIM2} -75 -46 0 0 0.15 0.15 {}
T {TRIM1} -75 -26 0 0 0.15 0.15 {}
T {TRIM0} -75 -6 0 0 0.15 0.15 {}
T {ITAIL} -75 34 0 0 0.15 0.15 {}
T {VBN} 75 -86 0 1 0.15 0.15 {}
T {IB0} 75 -26 0 1 0.15 0.15 {}
T {IB1} 75 -6 0 1 0.15 0.15 {}
T {IB2} 75 14 0 1 0.15 0.15 {}
T {IB3} 75 34 0 1 0.15 0.15 {}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
