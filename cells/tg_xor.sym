v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 7 -100 -80.0 -80 -80.0 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A dir=in}
T {A} -75 -86.0 0 0 0.2 0.2 {}
L 7 -100 -40.0 -80 -40.0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=AB dir=in}
T {AB} -75 -46.0 0 0 0.2 0.2 {}
L 7 -100 0.0 -80 0.0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=in}
T {B} -75 -6.0 0 0 0.2 0.2 {}
L 7 -100 40.0 -80 40.0 {}
B 5 -102.5 37.5 -97.5 42.5 {name=BB dir=in}
T {BB} -75 34.0 0 0 0.2 0.2 {}
L 7 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=Y dir=out}
T {Y} 75 -86 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=YB dir=out}
T {YB} 75 -46 0 1 0.2 0.2 {}
L 7 -20 -120 -20 -100 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
T {VDD} -25 -94 0 0 0.2 0.2 {}
L 7 20 120 20 100 {}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
T {VSS} 15 82 0 0 0.2 0.2 {}
T {@symname} -60 60 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
