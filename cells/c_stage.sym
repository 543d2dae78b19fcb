v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=F dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=RB dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=SET dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=CLR dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=SLOW dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=QB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
P 4 5 -40 -60 40 -60 40 60 -40 60 -40 -60 {}
T {C} -8 -12 0 0 0.4 0.4 {}
T {F} -36 -46 0 0 0.15 0.15 {}
T {RB} -36 -26 0 0 0.15 0.15 {}
T {SET} -36 14 0 0 0.15 0.15 {}
T {CLR} -36 34 0 0 0.15 0.15 {}
T {SLOW} -36 -6 0 0 0.15 0.15 {}
T {Q} 28 -26 0 0 0.15 0.15 {}
T {QB} 22 14 0 0 0.15 0.15 {}
T {@symname} -40 64 0 0 0.15 0.15 {}
T {@name} -40 -76 0 0 0.15 0.15 {}
