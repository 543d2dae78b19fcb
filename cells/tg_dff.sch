v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg_dff: positive-edge transmission-gate master-slave D flip-flop, Q = D at the CK rising edge, QB = not D.} -300 -620 0 0 0.3 0.3 {}
T {D -> DN = not D (minimum inverter, the ring's one load) -> DNN = D -> master TG (on while CK low) -> MB = D -> M = not D} -300 -590 0 0 0.3 0.3 {}
T {-> slave TG (on while CK high) -> S = not D, SB = D -> Q = not S, QB = not SB. Each latch holds with a clocked inverter (on while its TG is off).} -300 -560 0 0 0.3 0.3 {}
T {Two input inverters pair the edges: a rising D reaches MB through an N-driven (DN) and a P-driven (DNN) transition, a falling D through the} -300 -530 0 0 0.3 0.3 {}
T {opposite pair, so N/P drift over corners moves both alike. Master loop in the kit's low-Vt devices (L 0.35 um for low-Vt P, the kit's shortest).} -300 -500 0 0 0.3 0.3 {}
T {L = 0.15 um elsewhere. Junction geometry for nf=1: ad=as=0.29 W, pd=ps=2 (W + 0.29). Capture offset and tau: benches/sampler.sp, doc/notes/sampler.md.} -300 -470 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=CK}
C {opin.sym} -300 -180 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -120 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
T {Input inverters: DN is the only load on the ring phase; DNN pairs its edges} -40 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN0 L=0.15 W=0.485 nf=1 mult=1 ad=0.1406 as=0.1406 pd=1.55 ps=1.55 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN0 W=0.485: near minimum: the ring phase sees one small constant gate load; with MN0B it sets the capture offset's ss-to-ff spread} 130 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -170 0 0 {name=MP0 L=0.35 W=0.59 nf=1 mult=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -170 0 0 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l7 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -170 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MP0 low-Vt, L 0.35 (the kit's shortest low-Vt bin), W 0.59: on the stage's rule (the phase's driver has low-Vt pfets), so
the trip point drifts with the driver; W trims the capture offset at every corner together (sampler bench, extracted c_stage)} 130 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MN0B L=0.15 W=1.11 nf=1 mult=1 ad=0.3219 as=0.3219 pd=2.8 ps=2.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=DNN}
C {lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MN0B W=1.11: drives the master TG and MB; wider than 2x MN0, which moved the ss corners against ff_cold (sampler bench)} 130 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MP0B L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l13 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 60 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=DNN}
C {lab_pin.sym} 20 90 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP0B W=1.68, standard Vt: a low-Vt MP0B moved ss_hot by +50 ps against tt (sampler bench)} 130 82 0 0 0.18 0.18 {}
T {Local clock: CKB = not CK, CKP = CK re-buffered} 820 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -300 0 0 {name=l17 sig_type=std_logic lab=CK}
C {lab_pin.sym} 880 -330 0 1 {name=l18 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 880 -270 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MNC1 W=0.42: minimum: the CK pin is one small gate; 13 of them load the clock net} 990 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -170 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -170 0 0 {name=l21 sig_type=std_logic lab=CK}
C {lab_pin.sym} 880 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -140 0 1 {name=l23 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 880 -170 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPC1 W=0.84: 2x N: equal CKB edges} 990 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -40 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -40 0 0 {name=l25 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 880 -70 0 1 {name=l26 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 880 -10 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNC2 W=0.42: minimum} 990 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 90 0 0 {name=MPC2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 90 0 0 {name=l29 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 880 60 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 120 0 1 {name=l31 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 880 90 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MPC2 W=0.84: 2x N; a 2x inverter here did not move the capture offset (doc/attempts/sampler_delta.md)} 990 82 0 0 0.18 0.18 {}
T {Master: transparent while CK low (MB = D, M = not D); clocked keeper on while CK high} 1680 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -300 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -300 0 0 {name=l33 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1740 -330 0 1 {name=l34 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1740 -270 0 1 {name=l35 sig_type=std_logic lab=DNN}
C {lab_pin.sym} 1740 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MNT1 W=0.42: minimum: closes first, on CKB falling} 1850 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -170 0 0 {name=MPT1 L=0.15 W=1.48 nf=1 mult=1 ad=0.4292 as=0.4292 pd=3.54 ps=3.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 0 {name=l37 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1740 -200 0 1 {name=l38 sig_type=std_logic lab=DNN}
C {lab_pin.sym} 1740 -140 0 1 {name=l39 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1740 -170 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MPT1 W=1.48: closes one inverter after MNT1 and passes the rising MB; with MP1B it centres the capture offset over the corners (sampler bench)} 1850 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -40 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -40 0 0 {name=l41 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1740 -70 0 1 {name=l42 sig_type=std_logic lab=M}
C {lab_pin.sym} 1740 -10 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MN1 low-Vt W=0.42: loop device; low Vt keeps the balance point out of subthreshold at ss -40 C} 1850 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 90 0 0 {name=MP1 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 90 0 0 {name=l45 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1740 60 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 120 0 1 {name=l47 sig_type=std_logic lab=M}
C {lab_pin.sym} 1740 90 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MP1 low-Vt L=0.35 W=1.0: with MP1B, sets the trip point of the loop that decides the capture (2.0 against N 0.42)} 1850 82 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 220 0 0 {name=MP1B L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 220 0 0 {name=l49 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1740 190 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 250 0 1 {name=l51 sig_type=std_logic lab=M}
C {lab_pin.sym} 1740 220 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MP1B low-Vt L=0.35 W=1.0: second finger of MP1 (the kit bins low-Vt P at L=0.35 only as W 0.42, 0.55, 1.0, 3.0 um)} 1850 212 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 350 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l53 sig_type=std_logic lab=M}
C {lab_pin.sym} 1740 320 0 1 {name=l54 sig_type=std_logic lab=MKN}
C {lab_pin.sym} 1740 380 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 350 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MN2 low-Vt W=0.42: keeper data device} 1850 342 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 480 0 0 {name=MNK1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 480 0 0 {name=l57 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1740 450 0 1 {name=l58 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1740 510 0 1 {name=l59 sig_type=std_logic lab=MKN}
C {lab_pin.sym} 1740 480 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MNK1 W=0.84: enable, on while CK high; 2x MN2 so the stack keeps most of the keeper gm} 1850 472 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 610 0 0 {name=MP2 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l61 sig_type=std_logic lab=M}
C {lab_pin.sym} 1740 580 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 640 0 1 {name=l63 sig_type=std_logic lab=MKP}
C {lab_pin.sym} 1740 610 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MP2 low-Vt L=0.35 W=1.0: keeper data device} 1850 602 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 740 0 0 {name=MPK1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 740 0 0 {name=l65 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1740 710 0 1 {name=l66 sig_type=std_logic lab=MKP}
C {lab_pin.sym} 1740 770 0 1 {name=l67 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1740 740 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MPK1 W=1.68: enable, on while CK high; 2x MNK1} 1850 732 0 0 0.18 0.18 {}
T {Slave: transparent while CK high (S = M); clocked keeper on while CK low} 2540 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -300 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -300 0 0 {name=l69 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 2600 -330 0 1 {name=l70 sig_type=std_logic lab=S}
C {lab_pin.sym} 2600 -270 0 1 {name=l71 sig_type=std_logic lab=M}
C {lab_pin.sym} 2600 -300 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MNT2 W=0.42: minimum: while CK is high the slave hangs on M, so its diffusion adds to the loop load} 2710 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -170 0 0 {name=MPT2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -170 0 0 {name=l73 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2600 -200 0 1 {name=l74 sig_type=std_logic lab=M}
C {lab_pin.sym} 2600 -140 0 1 {name=l75 sig_type=std_logic lab=S}
C {lab_pin.sym} 2600 -170 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {MPT2 W=0.84: 2x MNT2; opens first, on CKB falling} 2710 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -40 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -40 0 0 {name=l77 sig_type=std_logic lab=S}
C {lab_pin.sym} 2600 -70 0 1 {name=l78 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2600 -10 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -40 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MN3 W=0.42: minimum: S is part of the loop load while CK is high} 2710 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 90 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 90 0 0 {name=l81 sig_type=std_logic lab=S}
C {lab_pin.sym} 2600 60 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 120 0 1 {name=l83 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2600 90 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MP3 W=0.84: 2x N} 2710 82 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 220 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 220 0 0 {name=l85 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2600 190 0 1 {name=l86 sig_type=std_logic lab=SKN}
C {lab_pin.sym} 2600 250 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 220 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {MN4 W=0.42: minimum: keeper, off while S is written (no fight)} 2710 212 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 350 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 350 0 0 {name=l89 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2600 320 0 1 {name=l90 sig_type=std_logic lab=S}
C {lab_pin.sym} 2600 380 0 1 {name=l91 sig_type=std_logic lab=SKN}
C {lab_pin.sym} 2600 350 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MNK2 W=0.42: minimum: enable, on while CK low} 2710 342 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 480 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 480 0 0 {name=l93 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2600 450 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 510 0 1 {name=l95 sig_type=std_logic lab=SKP}
C {lab_pin.sym} 2600 480 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MP4 W=0.84: 2x N} 2710 472 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 610 0 0 {name=MPK2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 610 0 0 {name=l97 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 2600 580 0 1 {name=l98 sig_type=std_logic lab=SKP}
C {lab_pin.sym} 2600 640 0 1 {name=l99 sig_type=std_logic lab=S}
C {lab_pin.sym} 2600 610 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {MPK2 W=0.84: 2x N: enable, on while CK low} 2710 602 0 0 0.18 0.18 {}
T {Outputs: Q = not S, QB = not SB, each into one XOR input (about 7 fF)} 3400 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -300 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -300 0 0 {name=l101 sig_type=std_logic lab=S}
C {lab_pin.sym} 3460 -330 0 1 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3460 -270 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3460 -300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MN6 W=0.84: 2x minimum: one XOR input at a fan-out near 3} 3570 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -170 0 0 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -170 0 0 {name=l105 sig_type=std_logic lab=S}
C {lab_pin.sym} 3460 -200 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3460 -140 0 1 {name=l107 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3460 -170 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MP6 W=1.68: 2x N: equal Q edges} 3570 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -40 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -40 0 0 {name=l109 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3460 -70 0 1 {name=l110 sig_type=std_logic lab=QB}
C {lab_pin.sym} 3460 -10 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3460 -40 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MN5 W=0.84: 2x minimum: as Q} 3570 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 90 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 90 0 0 {name=l113 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3460 60 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3460 120 0 1 {name=l115 sig_type=std_logic lab=QB}
C {lab_pin.sym} 3460 90 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {MP5 W=1.68: 2x N: equal QB edges} 3570 82 0 0 0.18 0.18 {}
