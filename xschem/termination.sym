v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 7 -60 -10 -40 -10 {}
L 7 -60 10 -40 10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=RFIN dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=VSS dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -35 0 0 0.2 0.2 {}
T {RFIN} -35 -14 0 0 0.15 0.15 {}
T {VSS} -35 6 0 0 0.15 0.15 {}
