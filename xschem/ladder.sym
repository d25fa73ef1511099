v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 60 -20 80 -20 {}
L 7 60 0 80 0 {}
L 7 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=T0 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=T1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=T2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=T3 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {@symname} -30 25 0 0 0.2 0.2 {}
T {@name} 0 -55 0 0 0.2 0.2 {}
T {IN} -55 -24 0 0 0.15 0.15 {}
T {T0} -55 -4 0 0 0.15 0.15 {}
T {T1} -55 16 0 0 0.15 0.15 {}
T {T2} 55 -24 0 1 0.15 0.15 {}
T {T3} 55 -4 0 1 0.15 0.15 {}
T {VSS} 55 16 0 1 0.15 0.15 {}
