v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c_stage revision 3: one stage of the 13-stage self-timed ring. Core node N = not C(F, RB), Q = not N, QB = N through
two inverters (X between). F is Q of the stage before, RB is QB of the stage after. The core stacks are 2-high (F and RB
only): set and clear are force devices on N, both in every stage, ratioed against an enabled stage's stack only while RST
is high (SET: an nfet pulls N low, Q = 1; CLR: through CLRB a pfet pulls N high, Q = 0). Every pfet is the kit's low-Vt
pfet (L >= 0.35, the model's shortest bin): in the stacks, the output inverter and the reverse inverters so that the
N-driven and P-driven transitions paired in each edge drift alike over the corners; in the keeper, the SLOW and CLR
inverters, the switches and the MOS capacitors too, so that the cell has one pfet type and one implant for the layout.
SLOW = 1 (slow range) switches a MOS capacitor onto X and one onto QB. Widths and lengths in um; ad/as/pd/ps as the
kit symbols compute them (0.29 um diffusions). Sizes set with benches/stage.sp and benches/ring.sp.} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -360 -420 0 0 {name=p1 lab=F}
C {ipin.sym} -360 -390 0 0 {name=p2 lab=RB}
C {ipin.sym} -360 -360 0 0 {name=p3 lab=SET}
C {ipin.sym} -360 -330 0 0 {name=p4 lab=CLR}
C {ipin.sym} -360 -300 0 0 {name=p5 lab=SLOW}
C {opin.sym} -220 -420 0 0 {name=p6 lab=Q}
C {opin.sym} -220 -390 0 0 {name=p7 lab=QB}
C {iopin.sym} -220 -360 0 0 {name=p8 lab=VDD}
C {iopin.sym} -220 -330 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPR L=0.35 W=1.92 nf=1 mult=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=RB}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=pu}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {RB input at the rail end, half the F width: light load on QB of the next stage
and a slower reverse path (Drr > Dff)} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPF L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=F}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=pu}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=N}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
T {F input next to N, the wider of the pull-up pair: N rises about as fast as it falls} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNF L=0.15 W=1.44 nf=1 mult=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=F}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=N}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {F input next to N; with MNR the pull-down pair that the CLR force overpowers in reset. Stacks this wide against the
output pair keep N's edges short beside Q's: the nfet stack slows x1.4 from ss_cold to ss_hot, the single output
devices x1.2, so the stacks' share sets the rise/fall drift (doc/notes/c_stage_rev3_sizing.md); widths sized on the
extracted stage for 450-550 MHz at tt} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNR L=0.15 W=0.96 nf=1 mult=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=RB}
C {lab_pin.sym} 20 170 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {RB input at the rail end, narrower than MNF, as MPR} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPS L=0.35 W=4.8 nf=2 mult=1 ad=0.696 as=1.392 pd=5.38 ps=10.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=CLRB}
C {lab_pin.sym} 420 -130 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=N}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=VDD}
T {CLR force of N high (Q = 0): must hold N high against an enabled stage's
nfet stack (F = RB = 1) in reset, with some three times its drive; two fingers so that N carries one drain} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNS L=0.15 W=1.44 nf=1 mult=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=SET}
C {lab_pin.sym} 420 70 0 0 {name=l22 lab=N}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
T {SET force of N low (Q = 1): must hold N low against an enabled stage's
low-Vt pfet stack (F = RB = 0) in reset, with some three times its drive} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPI L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l25 lab=CLR}
C {lab_pin.sym} 420 -330 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l27 lab=CLRB}
C {lab_pin.sym} 420 -300 0 0 {name=l28 lab=VDD}
T {CLR inverter (CLRB), minimum: static while the ring runs} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=CLR}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=CLRB}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MPK L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 820 -130 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l35 lab=N}
C {lab_pin.sym} 820 -100 0 0 {name=l36 lab=VDD}
T {weak keeper pull-up of N; L = 1 for the low-Vt pfet, weaker than the stack it fights} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNK L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 820 70 0 0 {name=l38 lab=N}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=VSS}
T {weak keeper pull-down of N; L = 3 so that it does not hold N against the pull-up stack} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MPO L=0.35 W=1.25 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l41 lab=N}
C {lab_pin.sym} 1220 -130 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 -70 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 1220 -100 0 0 {name=l44 lab=VDD}
T {output inverter: Q carries F of the next stage, the flop's input and the wire} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNO L=0.15 W=0.66 nf=1 mult=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l45 lab=N}
C {lab_pin.sym} 1220 70 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=VSS}
T {output nfet, narrower than the stacks' drive: a weaker output raises Dff but not Drr;
W 0.66 trims the rise/fall at every corner together, about +3 ps for each +0.01 um (stage bench, extracted)} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -100 0 0 {name=MP3 L=0.35 W=0.67 nf=1 mult=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l49 lab=N}
C {lab_pin.sym} 1620 -130 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1620 -70 0 0 {name=l51 lab=X}
C {lab_pin.sym} 1620 -100 0 0 {name=l52 lab=VDD}
T {reverse-path inverter 1 (N to X); its nfet length (0.55) sets the fast reverse delay: fast slope 0.2-0.3 on the extracted stage} 1660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN3 L=0.55 W=0.67 nf=1 mult=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l53 lab=N}
C {lab_pin.sym} 1620 70 0 0 {name=l54 lab=X}
C {lab_pin.sym} 1620 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -100 0 0 {name=MP2 L=0.35 W=0.67 nf=1 mult=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l57 lab=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2020 -70 0 0 {name=l59 lab=QB}
C {lab_pin.sym} 2020 -100 0 0 {name=l60 lab=VDD}
T {reverse-path inverter 2 (X to QB), drives the drawn wire to the previous stage's RB; nfet L 0.55 as in inverter 1, so both reverse edges pair like devices} 2060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN2 L=0.55 W=0.67 nf=1 mult=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l61 lab=X}
C {lab_pin.sym} 2020 70 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 2020 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -100 0 0 {name=MPSL L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l65 lab=SLOW}
C {lab_pin.sym} 2420 -130 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2420 -70 0 0 {name=l67 lab=SLOWB}
C {lab_pin.sym} 2420 -100 0 0 {name=l68 lab=VDD}
T {local SLOW inverter for the switches, minimum: static while the ring runs} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNSL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l69 lab=SLOW}
C {lab_pin.sym} 2420 70 0 0 {name=l70 lab=SLOWB}
C {lab_pin.sym} 2420 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -100 0 0 {name=MTP1 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l73 lab=SLOWB}
C {lab_pin.sym} 2820 -130 0 0 {name=l74 lab=X}
C {lab_pin.sym} 2820 -70 0 0 {name=l75 lab=C1}
C {lab_pin.sym} 2820 -100 0 0 {name=l76 lab=VDD}
T {switch of the X capacitor (transmission gate, 0.84 um: at the minimum its resistance hid part of the capacitor,
and the slow slope reached 0.69 at ss_cold; its junctions are all that X carries of it with SLOW = 0)} 2860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MTN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l77 lab=SLOW}
C {lab_pin.sym} 2820 70 0 0 {name=l78 lab=X}
C {lab_pin.sym} 2820 130 0 0 {name=l79 lab=C1}
C {lab_pin.sym} 2820 100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -100 0 0 {name=MCP1 L=1.4 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 -100 0 0 {name=l81 lab=C1}
C {lab_pin.sym} 3220 -130 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 3220 -70 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 3220 -100 0 0 {name=l84 lab=VDD}
T {MOS capacitors on X, a pfet and an nfet so that C(V) is about flat across the swing;
with SLOW = 0 the switch leaves them floating} 3260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MCN1 L=1.4 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 100 0 0 {name=l85 lab=C1}
C {lab_pin.sym} 3220 70 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 3220 130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3220 100 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -100 0 0 {name=MTP2 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l89 lab=SLOWB}
C {lab_pin.sym} 3620 -130 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 3620 -70 0 0 {name=l91 lab=C2}
C {lab_pin.sym} 3620 -100 0 0 {name=l92 lab=VDD}
T {switch of the QB capacitor, as on X} 3660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MTN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 100 0 0 {name=l93 lab=SLOW}
C {lab_pin.sym} 3620 70 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 3620 130 0 0 {name=l95 lab=C2}
C {lab_pin.sym} 3620 100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -100 0 0 {name=MCP2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l97 lab=C2}
C {lab_pin.sym} 4020 -130 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 4020 -70 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 4020 -100 0 0 {name=l100 lab=VDD}
T {MOS capacitors on QB (2.0 square, X 1.4): with X's they set the slow slope; more on QB than on X holds the slow
range's high/low alternation down (ring bench, extracted: slow spread 1.2% tt, 1.7% ss_cold; 1.8 on X and 1.6 on QB gave 3.9% and 6.6%)} 4060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=MCN2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 100 0 0 {name=l101 lab=C2}
C {lab_pin.sym} 4020 70 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 4020 130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 4020 100 0 0 {name=l104 lab=VSS}
