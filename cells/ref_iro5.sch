v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_iro5: five-stage inverter ring, the reference of the supply-ripple bench (bench only, not part of the IP).
NAND2(EN, Y) then four inverters; EN = 0 stops it with Y = 1. L = 0.35 on every device sets about 960 MHz at tt,
within 20% of the self-timed ring's fast range (measured with benches/ripple.sp, schematic). Widths in um.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -260 -150 0 0 {name=p1 lab=EN}
C {opin.sym} -120 -150 0 0 {name=p2 lab=Y}
C {iopin.sym} -260 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -260 -90 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=EN}
C {lab_pin.sym} 20 -130 0 0 {name=l1t lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l1u lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 -100 0 0 {name=MPB L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 -100 0 0 {name=l2g lab=Y}
C {lab_pin.sym} 170 -130 0 0 {name=l2t lab=VDD}
C {lab_pin.sym} 170 -70 0 0 {name=l2u lab=n1}
C {lab_pin.sym} 170 -100 0 0 {name=l2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l3g lab=Y}
C {lab_pin.sym} 20 70 0 0 {name=l3t lab=n1}
C {lab_pin.sym} 20 130 0 0 {name=l3u lab=nx}
C {lab_pin.sym} 20 100 0 0 {name=l3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l4g lab=EN}
C {lab_pin.sym} 20 170 0 0 {name=l4t lab=nx}
C {lab_pin.sym} 20 230 0 0 {name=l4u lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4b lab=VSS}
T {NAND2: stacked nfets twice the inverter width, so its edges match the inverters'} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP0 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l10g lab=n1}
C {lab_pin.sym} 420 -130 0 0 {name=l10t lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l10u lab=n2}
C {lab_pin.sym} 420 -100 0 0 {name=l10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN0 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l11g lab=n1}
C {lab_pin.sym} 420 70 0 0 {name=l11t lab=n2}
C {lab_pin.sym} 420 130 0 0 {name=l11u lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l11b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MP1 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l12g lab=n2}
C {lab_pin.sym} 720 -130 0 0 {name=l12t lab=VDD}
C {lab_pin.sym} 720 -70 0 0 {name=l12u lab=n3}
C {lab_pin.sym} 720 -100 0 0 {name=l12b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN1 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l13g lab=n2}
C {lab_pin.sym} 720 70 0 0 {name=l13t lab=n3}
C {lab_pin.sym} 720 130 0 0 {name=l13u lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l13b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP2 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l14g lab=n3}
C {lab_pin.sym} 1020 -130 0 0 {name=l14t lab=VDD}
C {lab_pin.sym} 1020 -70 0 0 {name=l14u lab=n4}
C {lab_pin.sym} 1020 -100 0 0 {name=l14b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN2 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l15g lab=n3}
C {lab_pin.sym} 1020 70 0 0 {name=l15t lab=n4}
C {lab_pin.sym} 1020 130 0 0 {name=l15u lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l15b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MP3 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l16g lab=n4}
C {lab_pin.sym} 1320 -130 0 0 {name=l16t lab=VDD}
C {lab_pin.sym} 1320 -70 0 0 {name=l16u lab=Y}
C {lab_pin.sym} 1320 -100 0 0 {name=l16b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN3 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l17g lab=n4}
C {lab_pin.sym} 1320 70 0 0 {name=l17t lab=Y}
C {lab_pin.sym} 1320 130 0 0 {name=l17u lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l17b lab=VSS}
T {inverters: L = 0.35 (not 0.15) slows each stage to about 100 ps;
pfet 1.0 against nfet 0.42 for equal edges} 400 160 0 0 0.2 0.2 {}
