* sampler: clock buffer and 13 tg_dff sampling the ring phases at the CLK rising edge; doc/blocks.md
.subckt sampler CLK P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 VDD VSS

* XB1: the CLK pin's only load (about 3 fF); 2x minimum, drives XB2 (about 10 fF) at a fan-out near 3.
XMB1N CLKN CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1P CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* XB2: clock driver; 13 CK inputs (about 21 fF) plus the spine (20 fF) plus its own drains, about 45 fF
* at a fan-out near 4.5, for CKD edges of about 110 ps (10-90%) at tt.
XMB2N CKD CLKN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMB2P CKD CLKN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* estimated wire load: CLKN, XB1 to XB2, about 10 um of metal 1
CW_CLKN CLKN VSS 1.5f
* estimated wire load: CKD spine along the 13 flops, about 100 um of metal 1 plus 13 short taps
CW_CKD CKD VSS 20f

* The 13 flops, all on the one CKD net.
X0 P0 CKD Q0 QB0 VDD VSS tg_dff
X1 P1 CKD Q1 QB1 VDD VSS tg_dff
X2 P2 CKD Q2 QB2 VDD VSS tg_dff
X3 P3 CKD Q3 QB3 VDD VSS tg_dff
X4 P4 CKD Q4 QB4 VDD VSS tg_dff
X5 P5 CKD Q5 QB5 VDD VSS tg_dff
X6 P6 CKD Q6 QB6 VDD VSS tg_dff
X7 P7 CKD Q7 QB7 VDD VSS tg_dff
X8 P8 CKD Q8 QB8 VDD VSS tg_dff
X9 P9 CKD Q9 QB9 VDD VSS tg_dff
X10 P10 CKD Q10 QB10 VDD VSS tg_dff
X11 P11 CKD Q11 QB11 VDD VSS tg_dff
X12 P12 CKD Q12 QB12 VDD VSS tg_dff
.ends sampler
