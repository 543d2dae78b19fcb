v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg_xor: dual-rail transmission-gate XOR, no select inverters.} 0 -560 0 0 0.4 0.4 {}
T {NY = B ? A : AB  (XNOR), inverted to Y = A xor B.} 0 -520 0 0 0.3 0.3 {}
T {NYB = A ? BB : B (XOR), inverted to YB = not (A xor B). B selects for NY, A selects for NYB.} 0 -490 0 0 0.3 0.3 {}
T {All four inputs see equal loads: each is the data input of one TG (its diffusions, plus one inverter gate while it conducts)} 0 -460 0 0 0.25 0.25 {}
T {and the gates of one N and one P of the other half, so the flops on A and on B drive equal loads. Both output inverters are equal.} 0 -435 0 0 0.25 0.25 {}
T {Input load: each input half of the former A load plus half of the former B load (10.0 and 3.4 fF at tt), about 6.7 fF (estimate; not measured).} 0 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=BB}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l10 sig_type=std_logic lab=NY}
C {lab_pin.sym} 20 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {TG P 1.26: passes the rising edge (N passes a
high only to VDD - Vt); about 2x N for the
weaker hole mobility} 70 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=NY}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {TG N 0.65: passes the falling edge to the
inverter gate; 1.5x minimum so that the data
(A) path, the slow one, fits 4 levels in 0.7
ns at ss_cold} 70 -25 0 0 0.18 0.18 {layer=8}
T {A to NY while B high} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 -230 0 1 {name=l22 sig_type=std_logic lab=AB}
C {lab_pin.sym} 420 -170 0 1 {name=l23 sig_type=std_logic lab=NY}
C {lab_pin.sym} 420 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {TG P 1.26: as M2} 470 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l27 sig_type=std_logic lab=BB}
C {lab_pin.sym} 420 -30 0 1 {name=l28 sig_type=std_logic lab=NY}
C {lab_pin.sym} 420 30 0 1 {name=l29 sig_type=std_logic lab=AB}
C {lab_pin.sym} 420 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {TG N 0.65: as M1} 470 -25 0 0 0.18 0.18 {layer=8}
T {AB to NY while BB high} 380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l34 sig_type=std_logic lab=AB}
C {lab_pin.sym} 820 -230 0 1 {name=l35 sig_type=std_logic lab=BB}
C {lab_pin.sym} 820 -170 0 1 {name=l36 sig_type=std_logic lab=NYB}
C {lab_pin.sym} 820 -200 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {TG P 1.26: as M2} 870 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l40 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -30 0 1 {name=l41 sig_type=std_logic lab=NYB}
C {lab_pin.sym} 820 30 0 1 {name=l42 sig_type=std_logic lab=BB}
C {lab_pin.sym} 820 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {TG N 0.65: as M1} 870 -25 0 0 0.18 0.18 {layer=8}
T {BB to NYB while A high} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l47 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -230 0 1 {name=l48 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 -170 0 1 {name=l49 sig_type=std_logic lab=NYB}
C {lab_pin.sym} 1220 -200 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {TG P 1.26: as M2} 1270 -225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l53 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1220 -30 0 1 {name=l54 sig_type=std_logic lab=NYB}
C {lab_pin.sym} 1220 30 0 1 {name=l55 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {TG N 0.65: as M1} 1270 -25 0 0 0.18 0.18 {layer=8}
T {B to NYB while AB high} 1180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M10 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l60 sig_type=std_logic lab=NY}
C {lab_pin.sym} 20 220 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l62 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 250 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {inverter P 2.5: 3x N; the P/N saturation
current ratio is 2.6 at tt and 3.45 at
ss_cold, so the rising output is not the slow
edge at ss_cold} 70 225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=NY}
C {lab_pin.sym} 20 370 0 1 {name=l67 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 430 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {inverter N 0.84: 2x minimum; drives the next
level (A pair 10 fF, or B pair 3.4 fF) plus
wire. 1.0/3.0 gains under 10 ps over four
levels and loads the level before more} 70 375 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M12 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l72 sig_type=std_logic lab=NYB}
C {lab_pin.sym} 820 220 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 280 0 1 {name=l74 sig_type=std_logic lab=YB}
C {lab_pin.sym} 820 250 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {inverter P 2.5: as M10, rails matched} 870 225 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l78 sig_type=std_logic lab=NYB}
C {lab_pin.sym} 820 370 0 1 {name=l79 sig_type=std_logic lab=YB}
C {lab_pin.sym} 820 430 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {inverter N 0.84: as M9, rails matched} 870 375 0 0 0.18 0.18 {layer=8}
C {ipin.sym} -300 -300 0 0 {name=p83 lab=A}
C {ipin.sym} -300 -280 0 0 {name=p84 lab=AB}
C {ipin.sym} -300 -260 0 0 {name=p85 lab=B}
C {ipin.sym} -300 -240 0 0 {name=p86 lab=BB}
C {opin.sym} -300 -220 0 0 {name=p87 lab=Y}
C {opin.sym} -300 -200 0 0 {name=p88 lab=YB}
C {iopin.sym} -300 -180 0 0 {name=p89 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p90 lab=VSS}
