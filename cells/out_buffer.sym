v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 7 -100 -20.0 -80 -20.0 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in}
T {A} -75 -26.0 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
T {Y} 75 -26 0 1 0.2 0.2 {}
L 7 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
T {VDD} -25 -34 0 0 0.2 0.2 {}
L 7 20 60 20 40 {}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {VSS} 15 22 0 0 0.2 0.2 {}
T {@symname} -60 0 0 0 0.25 0.25 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
