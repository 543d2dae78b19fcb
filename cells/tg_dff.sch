v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg_dff: positive-edge transmission-gate master-slave D flip-flop. D -> inverter (DN = not D) -> master TG latch (M, clocked-inverter keeper) -> slave TG latch (S, clocked-inverter keeper) -> Q = D, QB = not D. L = 0.15 um throughout; junction geometry for nf=1: ad=as=0.29 W, pd=ps=2 (W + 0.29).} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=CK}
C {opin.sym} -300 -180 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -120 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
T {Input inverter: the only load on the ring phase} -40 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN0 W=0.42: minimum: D sees one small gate, whatever CK} 80 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -170 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -170 0 0 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l7 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -170 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MP0 W=0.84: 2x N: mid-rail threshold, equal D rise and fall} 80 -178 0 0 0.18 0.18 {}
T {Local clock: CKB = not CK, CKP = CK re-buffered} 520 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -300 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -300 0 0 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} 580 -330 0 1 {name=l10 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MNC1 W=0.42: small: CK pin is one inverter gate} 640 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -170 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -170 0 0 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} 580 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -140 0 1 {name=l15 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 -170 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MPC1 W=0.84: 2x N: equal CKB edges} 640 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -40 0 0 {name=l17 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 -70 0 1 {name=l18 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 580 -10 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MNC2 W=0.42: drives 4 clock gates; CKP close behind CKB} 640 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 90 0 0 {name=MPC2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l21 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 60 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 120 0 1 {name=l23 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 580 90 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPC2 W=0.84: 2x N: equal CKP edges} 640 82 0 0 0.18 0.18 {}
T {Master: transparent while CK low (M = not D, MB = D); clocked keeper on while CK high} 1080 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -300 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -300 0 0 {name=l25 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1140 -330 0 1 {name=l26 sig_type=std_logic lab=M}
C {lab_pin.sym} 1140 -270 0 1 {name=l27 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1140 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNT1 W=0.42: input TG: minimum, light DN and M} 1200 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -170 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -170 0 0 {name=l29 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1140 -200 0 1 {name=l30 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1140 -140 0 1 {name=l31 sig_type=std_logic lab=M}
C {lab_pin.sym} 1140 -170 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MPT1 W=0.42: input TG: minimum} 1200 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -40 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -40 0 0 {name=l33 sig_type=std_logic lab=M}
C {lab_pin.sym} 1140 -70 0 1 {name=l34 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1140 -10 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -40 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MN1 W=0.84: master inverter: loop gain; drives S while CK high} 1200 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 90 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 90 0 0 {name=l37 sig_type=std_logic lab=M}
C {lab_pin.sym} 1140 60 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 120 0 1 {name=l39 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1140 90 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MP1 W=1.68: 2x N: mid-rail trip point} 1200 82 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 220 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 220 0 0 {name=l41 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1140 190 0 1 {name=l42 sig_type=std_logic lab=MKN}
C {lab_pin.sym} 1140 250 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MN2 W=0.42: keeper: clocked inverter, no TG inside the loop} 1200 212 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 350 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 350 0 0 {name=l45 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1140 320 0 1 {name=l46 sig_type=std_logic lab=M}
C {lab_pin.sym} 1140 380 0 1 {name=l47 sig_type=std_logic lab=MKN}
C {lab_pin.sym} 1140 350 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MNK1 W=0.42: keeper enable: on while CK high, full gate drive} 1200 342 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 480 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 480 0 0 {name=l49 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1140 450 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 510 0 1 {name=l51 sig_type=std_logic lab=MKP}
C {lab_pin.sym} 1140 480 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MP2 W=0.84: keeper: 2x N} 1200 472 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 610 0 0 {name=MPK1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 610 0 0 {name=l53 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1140 580 0 1 {name=l54 sig_type=std_logic lab=MKP}
C {lab_pin.sym} 1140 640 0 1 {name=l55 sig_type=std_logic lab=M}
C {lab_pin.sym} 1140 610 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MPK1 W=0.84: keeper enable: on while CK high} 1200 602 0 0 0.18 0.18 {}
T {Slave: transparent while CK high (S = D, SB = not D); clocked keeper on while CK low} 1640 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -300 0 0 {name=MNT2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -300 0 0 {name=l57 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1700 -330 0 1 {name=l58 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 -270 0 1 {name=l59 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1700 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MNT2 W=0.84: slave TG: on while CK high} 1760 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -170 0 0 {name=MPT2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 0 {name=l61 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1700 -200 0 1 {name=l62 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1700 -140 0 1 {name=l63 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 -170 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MPT2 W=0.84: slave TG: opens first, on CKB falling} 1760 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -40 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -40 0 0 {name=l65 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 -70 0 1 {name=l66 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1700 -10 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -40 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MN3 W=0.84: slave inverter: drives Q inverter and keeper} 1760 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 90 0 0 {name=MP3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 90 0 0 {name=l69 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 60 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 120 0 1 {name=l71 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1700 90 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MP3 W=1.68: 2x N: equal SB edges} 1760 82 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 220 0 0 {name=l73 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1700 190 0 1 {name=l74 sig_type=std_logic lab=SKN}
C {lab_pin.sym} 1700 250 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 220 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MN4 W=0.42: keeper: minimum, off while written (no fight)} 1760 212 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 350 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 350 0 0 {name=l77 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1700 320 0 1 {name=l78 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 380 0 1 {name=l79 sig_type=std_logic lab=SKN}
C {lab_pin.sym} 1700 350 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MNK2 W=0.42: keeper enable: on while CK low} 1760 342 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 480 0 0 {name=l81 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1700 450 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 510 0 1 {name=l83 sig_type=std_logic lab=SKP}
C {lab_pin.sym} 1700 480 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MP4 W=0.84: keeper: 2x N} 1760 472 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 610 0 0 {name=MPK2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 610 0 0 {name=l85 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1700 580 0 1 {name=l86 sig_type=std_logic lab=SKP}
C {lab_pin.sym} 1700 640 0 1 {name=l87 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 610 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MPK2 W=0.84: keeper enable: on while CK low} 1760 602 0 0 0.18 0.18 {}
T {Outputs: Q = not SB, QB = not S, each into one XOR rail (about 5 fF)} 2200 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -300 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -300 0 0 {name=l89 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2260 -330 0 1 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2260 -270 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MN5 W=0.84: Q driver: 5 fF XOR rail at about FO3} 2320 -308 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -170 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l93 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2260 -200 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -140 0 1 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2260 -170 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MP5 W=1.68: 2x N: equal Q edges} 2320 -178 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -40 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -40 0 0 {name=l97 sig_type=std_logic lab=S}
C {lab_pin.sym} 2260 -70 0 1 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2260 -10 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -40 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MN6 W=0.84: QB driver: as Q} 2320 -48 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 90 0 0 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=l101 sig_type=std_logic lab=S}
C {lab_pin.sym} 2260 60 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 120 0 1 {name=l103 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2260 90 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {MP6 W=1.68: 2x N: equal QB edges} 2320 82 0 0 0.18 0.18 {}
