v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c_stage: one stage of the 13-stage self-timed ring. Core node N = not C(F, RB), Q = not N, QB = N through two inverters (X between).
F is Q of the stage before, RB is QB of the stage after. SET forces Q = 1 and CLR forces Q = 0 (active high), each cutting the opposing
core stack off, so reset never fights. SLOW = 1 (slow range) switches a MOS capacitor onto X and one onto QB, slowing the reverse path;
with SLOW = 0 the capacitors are cut off and X and QB carry only the switches' junctions. Widths and lengths in um.
Sizes set with benches/stage.sp and benches/ring.sp (schematic, estimated wire loads); see doc/notes/c_stage_slow.md.} -400 -640 0 0 0.3 0.3 {}
C {ipin.sym} -360 -420 0 0 {name=p1 lab=F}
C {ipin.sym} -360 -390 0 0 {name=p2 lab=RB}
C {ipin.sym} -360 -360 0 0 {name=p3 lab=SET}
C {ipin.sym} -360 -330 0 0 {name=p4 lab=CLR}
C {ipin.sym} -360 -300 0 0 {name=p5 lab=SLOW}
C {opin.sym} -220 -420 0 0 {name=p6 lab=Q}
C {opin.sym} -220 -390 0 0 {name=p7 lab=QB}
C {iopin.sym} -220 -360 0 0 {name=p8 lab=VDD}
C {iopin.sym} -220 -330 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPC L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=SET}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=pu1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {SET cut of the pull-up, at the rail end where its
static on-resistance costs least; 2.5 so the 3-high stack is not slowed} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=RB}
C {lab_pin.sym} 20 -230 0 0 {name=l6 lab=pu1}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=pu2}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDD}
T {reverse input, away from N and half the F width: light load
on QB of the next stage, and a slower reverse path (Drr > Dff)} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPF L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=F}
C {lab_pin.sym} 20 -130 0 0 {name=l10 lab=pu2}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=N}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VDD}
T {forward input next to N, widest: N rises about as fast as it falls through MNF} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNF L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=F}
C {lab_pin.sym} 20 70 0 0 {name=l14 lab=N}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=pd2}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
T {forward input next to N; 1.0 against MPF 3 (mobility about 2.6)} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNR L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=RB}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=pd2}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=pd1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {reverse input, half the F width, as MPR} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNC L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=CLRB}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=pd1}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {CLR cut of the pull-down, at the rail end} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l25 lab=CLR}
C {lab_pin.sym} 420 -330 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l27 lab=CLRB}
C {lab_pin.sym} 420 -300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l29 lab=CLRB}
C {lab_pin.sym} 420 -130 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l31 lab=N}
C {lab_pin.sym} 420 -100 0 0 {name=l32 lab=VDD}
T {CLR force of N high, minimum: acts only
in reset, with the pull-down cut} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l33 lab=SET}
C {lab_pin.sym} 420 70 0 0 {name=l34 lab=N}
C {lab_pin.sym} 420 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l36 lab=VSS}
T {SET force of N low, minimum: acts only
in reset, with the pull-up cut} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=CLR}
C {lab_pin.sym} 420 270 0 0 {name=l38 lab=CLRB}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
T {CLR inverter, minimum: static while the ring runs} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPK L=0.7 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 820 -130 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l43 lab=N}
C {lab_pin.sym} 820 -100 0 0 {name=l44 lab=VDD}
T {weak keeper, about 16 uA at tt (vds = vdd/2):
a sixth of the N stack it fights when N falls} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNK L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 820 70 0 0 {name=l46 lab=N}
C {lab_pin.sym} 820 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l48 lab=VSS}
T {weak keeper, about 17 uA at tt; L = 3 because
L = 1 (50 uA) held N against the 3-high P stack} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPO L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l49 lab=N}
C {lab_pin.sym} 1220 -130 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 -70 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 lab=VDD}
T {output inverter: Q carries F of the next stage (4 um of gate),
the flip-flop input inverter, the keeper gates and the wire, about 15 fF} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNO L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l53 lab=N}
C {lab_pin.sym} 1220 70 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=VSS}
T {1.25 against MPO 1.8: sets the ring high time against the low time, placed
between ss_cold (Q falls late: P stack weak) and ss_hot (Q rises late: N stack weak)} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MP3 L=0.21 W=0.85 nf=1 mult=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l57 lab=N}
C {lab_pin.sym} 1620 -130 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1620 -70 0 0 {name=l59 lab=X}
C {lab_pin.sym} 1620 -100 0 0 {name=l60 lab=VDD}
T {reverse-path inverter 1 (N to X), as inverter 2: each reverse edge holds one
P-driven and one N-driven transition, so N/P drift cancels in part} 1660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN3 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l61 lab=N}
C {lab_pin.sym} 1620 70 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1620 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l64 lab=VSS}
T {L = 0.21 (P) and 0.3 (N) set the fast reverse delay: Drr/Dff about 1.25
(fast slope 0.1-0.6 at every corner); L = 0.15 gave 1.03, L = 0.4 gave 1.8} 1660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MP2 L=0.18 W=0.85 nf=1 mult=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l65 lab=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2020 -70 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 2020 -100 0 0 {name=l68 lab=VDD}
T {reverse-path inverter 2 (X to QB), as inverter 1} 2060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN2 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l69 lab=X}
C {lab_pin.sym} 2020 70 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 2020 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MPSL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l73 lab=SLOW}
C {lab_pin.sym} 2420 -130 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2420 -70 0 0 {name=l75 lab=SLOWB}
C {lab_pin.sym} 2420 -100 0 0 {name=l76 lab=VDD}
T {local SLOW inverter for the switches, minimum: static while the ring runs} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNSL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l77 lab=SLOW}
C {lab_pin.sym} 2420 70 0 0 {name=l78 lab=SLOWB}
C {lab_pin.sym} 2420 130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2420 100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=MTP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l81 lab=SLOWB}
C {lab_pin.sym} 2820 -130 0 0 {name=l82 lab=X}
C {lab_pin.sym} 2820 -70 0 0 {name=l83 lab=C1}
C {lab_pin.sym} 2820 -100 0 0 {name=l84 lab=VDD}
T {switch of the X capacitor (transmission gate, minimum:
its junctions are all that X carries of it with SLOW = 0)} 2860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MTN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l85 lab=SLOW}
C {lab_pin.sym} 2820 70 0 0 {name=l86 lab=X}
C {lab_pin.sym} 2820 130 0 0 {name=l87 lab=C1}
C {lab_pin.sym} 2820 100 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=MCP1 L=1.88 W=1.88 nf=1 mult=1 ad=0.5452 as=0.5452 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -100 0 0 {name=l89 lab=C1}
C {lab_pin.sym} 3220 -130 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 3220 -70 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 3220 -100 0 0 {name=l92 lab=VDD}
T {MOS capacitors on X, a pfet and an nfet so that C(V) is about flat across
the swing; 1.72 x 1.72 each with 0.97 x 0.97 on QB gives Drr/Dff about 2.7-3.1
in the slow range (slope 0.13-0.35: low, so that a rise/fall difference is
amplified less, 2/(1 - S)); with SLOW = 0 the switch leaves them floating} 3260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MCN1 L=1.88 W=1.88 nf=1 mult=1 ad=0.5452 as=0.5452 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 100 0 0 {name=l93 lab=C1}
C {lab_pin.sym} 3220 70 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 3220 130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3220 100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=MTP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l97 lab=SLOWB}
C {lab_pin.sym} 3620 -130 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 3620 -70 0 0 {name=l99 lab=C2}
C {lab_pin.sym} 3620 -100 0 0 {name=l100 lab=VDD}
T {switch of the QB capacitor, as on X} 3660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MTN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 100 0 0 {name=l101 lab=SLOW}
C {lab_pin.sym} 3620 70 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 3620 130 0 0 {name=l103 lab=C2}
C {lab_pin.sym} 3620 100 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -100 0 0 {name=MCP2 L=1.06 W=1.06 nf=1 mult=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l105 lab=C2}
C {lab_pin.sym} 4020 -130 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 4020 -70 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 4020 -100 0 0 {name=l108 lab=VDD}
T {capacitors on QB, smaller than on X: a slow RB edge widens the
Charlie region of the slow range, and 0.97 x 0.97 against 1.72 x 1.72 balances the
reverse rise/fall (the P device of the inverter after a slow edge turns on late)} 4060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=MCN2 L=1.06 W=1.06 nf=1 mult=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 100 0 0 {name=l109 lab=C2}
C {lab_pin.sym} 4020 70 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 4020 130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 4020 100 0 0 {name=l112 lab=VSS}
