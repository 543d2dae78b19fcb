v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=CK dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=QB dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 12 -32 20 {}
L 4 -32 20 -40 28 {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
T {D} -36 -26 0 0 0.2 0.2 {}
T {CK} -28 14 0 0 0.2 0.2 {}
T {Q} 36 -26 0 1 0.2 0.2 {}
T {QB} 36 14 0 1 0.2 0.2 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
T {VSS} 4 44 0 0 0.15 0.15 {}
T {@symname} -22 -6 0 0 0.2 0.2 {}
T {@name} 42 -56 0 0 0.2 0.2 {}
