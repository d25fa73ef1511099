v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 -30 -40 -30 {}
L 7 40 -30 60 -30 {}
L 7 40 -10 60 -10 {}
L 7 -60 -10 -40 -10 {}
L 7 -60 10 -40 10 {}
L 7 -60 30 -40 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=IN dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=OUTP dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=OUTN dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VBN dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {@symname} -20 15 0 0 0.2 0.2 {}
T {@name} 0 -55 0 0 0.2 0.2 {}
T {IN} -35 -34 0 0 0.15 0.15 {}
T {VBN} -35 -14 0 0 0.15 0.15 {}
T {VDD} -35 6 0 0 0.15 0.15 {}
T {VSS} -35 26 0 0 0.15 0.15 {}
T {OUTP} 35 -34 0 1 0.15 0.15 {}
T {OUTN} 35 -14 0 1 0.15 0.15 {}
