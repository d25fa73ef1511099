v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 60 -10 80 -10 {}
L 7 60 10 80 10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VBN dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=OUT dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=VCAS dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} 0 -45 0 0 0.2 0.2 {}
T {VBN} -55 -14 0 0 0.15 0.15 {}
T {OUT} -55 6 0 0 0.15 0.15 {}
T {VCAS} -55 26 0 0 0.15 0.15 {}
T {VDD} 55 -14 0 1 0.15 0.15 {}
T {VSS} 55 6 0 1 0.15 0.15 {}
