v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=EN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
T {IRO5} -20 -8 0 0 0.25 0.25 {}
T {EN} -36 -6 0 0 0.15 0.15 {}
T {Y} 28 -6 0 0 0.15 0.15 {}
T {@name} -40 -56 0 0 0.15 0.15 {}
