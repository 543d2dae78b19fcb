* str_ring: 13-stage self-timed ring of c_stage, with its RANGE latch, preset decode and SLOW buffer.
* Stage i: F = P(i-1), RB = QB(i+1), mod 13; P(i) = Q(i). Ports, presets and release timing:
* doc/notes/str_ring.md. Widths in um, L = 0.15 unless given; ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt str_ring RST RANGE P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 VDD VSS

* --- RANGE latch, transparent while RST is high: rngn = !RANGE, rl = RANGE (held while RST is low) ---
* rstlb = !RST for the latch alone, so that the preset lines' drivers carry no extra load
XILBP rstlb RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XILBN rstlb RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* input clocked inverter, on while RST = 1; minimum: it only has to set the latch during reset
XLIP1 li1 RANGE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLIP2 rngn rstlb li1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLIN2 rngn RST li2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLIN1 li2 RANGE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* rl = !rngn, minimum: drives the feedback, the fast NAND and the SLOW buffer, all static while running
XLRP rl rngn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLRN rl rngn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* feedback clocked inverter, on while RST = 0: holds rngn whatever RANGE does
XLFP1 lf1 rl VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLFP2 rngn RST lf1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLFN2 rngn rstlb lf2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLFN1 lf2 rl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* SLOW = !rl (1 in the slow range), buffered to the 13 stages (about 13 x 2.2 fF of gate and the wire)
XSBP slow rl VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSBN slow rl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* --- preset decode (static while the ring runs) ---
* rstb = !RST, rstp = RST: the inverter pair drives the 7 fixed SET/CLR inputs (about 20 fF)
XIRBP rstb RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XIRBN rstb RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XIRPP rstp rstb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XIRPN rstp rstb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* nf_ = !(RST.rl): NAND2, stacked nfets doubled to match the inverter's pull-down
XGFPA nf_ RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XGFPB nf_ rl VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XGFNA nf_ RST gfx VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XGFNB gfx rl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* rstf = RST.rl: drives 6 decoded inputs (about 17 fF), sized as rstp's driver
XIFP rstf nf_ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XIFN rstf nf_ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* ns_ = !(RST.rngn), the same NAND2 on the latch's other node
XGSPA ns_ RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XGSPB ns_ rngn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XGSNA ns_ RST gsx VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XGSNB gsx rngn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* rsts = RST.rngn
XISP rsts ns_ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XISN rsts ns_ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* --- the ring: c_stage F RB SET CLR SLOW Q QB VDD VSS (SLOW from the latch, the same line to all) ---
*     stage  F    RB    SET   CLR   SLOW Q   QB          preset fast/slow
XS0   P12  QB1  rstp  VSS   slow  P0  QB0  VDD VSS c_stage  $ 1 / 1
XS1   P0   QB2  rstp  VSS   slow  P1  QB1  VDD VSS c_stage  $ 1 / 1
XS2   P1   QB3  rsts  rstf  slow  P2  QB2  VDD VSS c_stage  $ 0 / 1
XS3   P2   QB4  VSS   rstp  slow  P3  QB3  VDD VSS c_stage  $ 0 / 0
XS4   P3   QB5  rstf  rsts  slow  P4  QB4  VDD VSS c_stage  $ 1 / 0
XS5   P4   QB6  rstf  rsts  slow  P5  QB5  VDD VSS c_stage  $ 1 / 0
XS6   P5   QB7  rsts  rstf  slow  P6  QB6  VDD VSS c_stage  $ 0 / 1
XS7   P6   QB8  rsts  rstf  slow  P7  QB7  VDD VSS c_stage  $ 0 / 1
XS8   P7   QB9  rstp  VSS   slow  P8  QB8  VDD VSS c_stage  $ 1 / 1
XS9   P8   QB10 rstf  rsts  slow  P9  QB9  VDD VSS c_stage  $ 1 / 0
XS10  P9   QB11 VSS   rstp  slow  P10 QB10 VDD VSS c_stage  $ 0 / 0
XS11  P10  QB12 VSS   rstp  slow  P11 QB11 VDD VSS c_stage  $ 0 / 0
XS12  P11  QB0  VSS   rstp  slow  P12 QB12 VDD VSS c_stage  $ 0 / 0

* --- estimated wire loads (two facing rows of 7 and 6 stages, equal stage-to-stage
* wires, each phase routed on to its flip-flop): P about 20 um of metal, QB about 10 um ---
CWP0 P0 VSS 3f
CWP1 P1 VSS 3f
CWP2 P2 VSS 3f
CWP3 P3 VSS 3f
CWP4 P4 VSS 3f
CWP5 P5 VSS 3f
CWP6 P6 VSS 3f
CWP7 P7 VSS 3f
CWP8 P8 VSS 3f
CWP9 P9 VSS 3f
CWP10 P10 VSS 3f
CWP11 P11 VSS 3f
CWP12 P12 VSS 3f
CWQ0 QB0 VSS 1.5f
CWQ1 QB1 VSS 1.5f
CWQ2 QB2 VSS 1.5f
CWQ3 QB3 VSS 1.5f
CWQ4 QB4 VSS 1.5f
CWQ5 QB5 VSS 1.5f
CWQ6 QB6 VSS 1.5f
CWQ7 QB7 VSS 1.5f
CWQ8 QB8 VSS 1.5f
CWQ9 QB9 VSS 1.5f
CWQ10 QB10 VSS 1.5f
CWQ11 QB11 VSS 1.5f
CWQ12 QB12 VSS 1.5f
* the SLOW line runs along both rows (about 100 um); the latch nets stay short
CWSL slow VSS 10f
CWRL rl VSS 1f
CWRN rngn VSS 1f
.ends str_ring
