v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer: non-inverting taper of four inverters, about x4 a stage, into 2 pF.} 0 -500 0 0 0.4 0.4 {}
T {Gate widths (N+P) 2.65, 10.6, 42.4, 160 um, x4 apart; the last stage drives 2 pF at an electrical fanout of about 8.} 0 -460 0 0 0.3 0.3 {}
T {Budget at ss_cold (ss, 1.62 V, -40 C): A at 50% to Y within 10% of the rail in 0.8 ns.} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {P 2.0: stage 1: small input (A 3.3 fF at tt)
for the last tg_xor; P/N about 3} 70 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {N 0.65: stage 1: small input (A 3.3 fF at tt)
for the last tg_xor; P/N about 3} 70 -25 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M4 L=0.15 W=8.0 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 -230 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l19 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {P 8.0 (2 fingers of 4): stage 2: x4 of stage 1} 670 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 -30 0 1 {name=l24 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {N 2.6: stage 2: x4 of stage 1} 670 -25 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M6 L=0.15 W=32.0 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l29 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 -230 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {P 32.0 (4 fingers of 8): stage 3: x4 of stage
2} 1270 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=10.4 nf=2 mult=1 ad=1.508 as=3.016 pd=10.98 ps=21.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l35 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 -30 0 1 {name=l36 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1220 30 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {N 10.4 (2 fingers of 5.2): stage 3: x4 of
stage 2} 1270 -25 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M8 L=0.15 W=128.0 nf=16 mult=1 ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l41 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1820 -230 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -170 0 1 {name=l43 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1820 -200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {P 128.0 (16 fingers of 8): stage 4: x4 of
stage 3 in total width; P/N 4 so that the
rising edge into 2 pF settles within 10% as
fast as the falling one at ss_cold; fingers of
8 um} 1870 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=32.0 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l47 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1820 -30 0 1 {name=l48 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1820 30 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {N 32.0 (4 fingers of 8): stage 4: x4 of stage
3 in total width; P/N 4 so that the rising
edge into 2 pF settles within 10% as fast as
the falling one at ss_cold; fingers of 8 um} 1870 -25 0 0 0.18 0.18 {layer=8}
C {ipin.sym} -300 -300 0 0 {name=p52 lab=A}
C {opin.sym} -300 -280 0 0 {name=p53 lab=Y}
C {iopin.sym} -300 -260 0 0 {name=p54 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p55 lab=VSS}
