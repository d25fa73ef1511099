v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
L 7 60 -50 80 -50 {}
L 7 60 -30 80 -30 {}
L 7 60 -10 80 -10 {}
L 7 60 10 80 10 {}
L 7 60 30 80 30 {}
L 7 60 50 80 50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=T0 dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=T1 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=T2 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=T3 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=IB0 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=IB1 dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=IB2 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=IB3 dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=VCAS dir=in}
B 5 77.5 7.5 82.5 12.5 {name=OUT dir=out}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} 0 -85 0 0 0.2 0.2 {}
T {T0} -55 -54 0 0 0.15 0.15 {}
T {T1} -55 -34 0 0 0.15 0.15 {}
T {T2} -55 -14 0 0 0.15 0.15 {}
T {T3} -55 6 0 0 0.15 0.15 {}
T {IB0} -55 26 0 0 0.15 0.15 {}
T {IB1} -55 46 0 0 0.15 0.15 {}
T {IB2} 55 -54 0 1 0.15 0.15 {}
T {IB3} 55 -34 0 1 0.15 0.15 {}
T {VCAS} 55 -14 0 1 0.15 0.15 {}
T {OUT} 55 6 0 1 0.15 0.15 {}
T {VDD} 55 26 0 1 0.15 0.15 {}
T {VSS} 55 46 0 1 0.15 0.15 {}
