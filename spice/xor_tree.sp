* xor_tree: parity X of the 13 sampled phases, 12 dual-rail tg_xor in 4 levels; doc/blocks.md

.subckt xor_tree Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 X VDD VSS
* level 1: A/AB from the even flop, B/BB from the odd flop
* N1_0 = Q0 xor Q1
xl1_0 Q0 QB0 Q1 QB1 N1_0 N1_0B VDD VSS tg_xor
* N1_1 = Q2 xor Q3
xl1_1 Q2 QB2 Q3 QB3 N1_1 N1_1B VDD VSS tg_xor
* N1_2 = Q4 xor Q5
xl1_2 Q4 QB4 Q5 QB5 N1_2 N1_2B VDD VSS tg_xor
* N1_3 = Q6 xor Q7
xl1_3 Q6 QB6 Q7 QB7 N1_3 N1_3B VDD VSS tg_xor
* N1_4 = Q8 xor Q9
xl1_4 Q8 QB8 Q9 QB9 N1_4 N1_4B VDD VSS tg_xor
* N1_5 = Q10 xor Q11
xl1_5 Q10 QB10 Q11 QB11 N1_5 N1_5B VDD VSS tg_xor
* level 2
* N2_0 = Q0..Q3
xl2_0 N1_0 N1_0B N1_1 N1_1B N2_0 N2_0B VDD VSS tg_xor
* N2_1 = Q4..Q7
xl2_1 N1_2 N1_2B N1_3 N1_3B N2_1 N2_1B VDD VSS tg_xor
* N2_2 = Q8..Q11
xl2_2 N1_4 N1_4B N1_5 N1_5B N2_2 N2_2B VDD VSS tg_xor
* level 3; Q12 joins here. Each rail of a cell is the data path of one pair and the select
* path of the other, so neither pair is the faster input
* N3_0 = Q0..Q7
xl3_0 N2_0 N2_0B N2_1 N2_1B N3_0 N3_0B VDD VSS tg_xor
* N3_1 = Q8..Q12
xl3_1 Q12 QB12 N2_2 N2_2B N3_1 N3_1B VDD VSS tg_xor
* level 4: X is the true rail to out_buffer; XB goes to the dummy load
xl4 N3_0 N3_0B N3_1 N3_1B X XB VDD VSS tg_xor

* Dummy load on XB: an inverter with out_buffer's input-stage sizes (N 0.65 um, P 2.0 um),
* its output loaded by nothing but its own drains, so XB sees the gate and Miller load that X sees.
XMDN XBD XB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDP XBD XB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* Estimated wire loads, equal on both rails of each pair
* flop row to level 1: about 20 um each
CWQ0 Q0 VSS 2f
CWQB0 QB0 VSS 2f
CWQ1 Q1 VSS 2f
CWQB1 QB1 VSS 2f
CWQ2 Q2 VSS 2f
CWQB2 QB2 VSS 2f
CWQ3 Q3 VSS 2f
CWQB3 QB3 VSS 2f
CWQ4 Q4 VSS 2f
CWQB4 QB4 VSS 2f
CWQ5 Q5 VSS 2f
CWQB5 QB5 VSS 2f
CWQ6 Q6 VSS 2f
CWQB6 QB6 VSS 2f
CWQ7 Q7 VSS 2f
CWQB7 QB7 VSS 2f
CWQ8 Q8 VSS 2f
CWQB8 QB8 VSS 2f
CWQ9 Q9 VSS 2f
CWQB9 QB9 VSS 2f
CWQ10 Q10 VSS 2f
CWQB10 QB10 VSS 2f
CWQ11 Q11 VSS 2f
CWQB11 QB11 VSS 2f
* flop row to level 3 (Q12 joins there): about 40 um each
CWQ12 Q12 VSS 4f
CWQB12 QB12 VSS 4f
* level 1 to level 2: about 15 um each
CW1_0 N1_0 VSS 1.5f
CW1B_0 N1_0B VSS 1.5f
CW1_1 N1_1 VSS 1.5f
CW1B_1 N1_1B VSS 1.5f
CW1_2 N1_2 VSS 1.5f
CW1B_2 N1_2B VSS 1.5f
CW1_3 N1_3 VSS 1.5f
CW1B_3 N1_3B VSS 1.5f
CW1_4 N1_4 VSS 1.5f
CW1B_4 N1_4B VSS 1.5f
CW1_5 N1_5 VSS 1.5f
CW1B_5 N1_5B VSS 1.5f
* level 2 to level 3: about 30 um each
CW2_0 N2_0 VSS 3f
CW2B_0 N2_0B VSS 3f
CW2_1 N2_1 VSS 3f
CW2B_1 N2_1B VSS 3f
CW2_2 N2_2 VSS 3f
CW2B_2 N2_2B VSS 3f
* level 3 to level 4: about 50 um each
CW3_0 N3_0 VSS 5f
CW3B_0 N3_0B VSS 5f
CW3_1 N3_1 VSS 5f
CW3B_1 N3_1B VSS 5f
* level 4 to out_buffer and to the dummy beside it: about 10 um each
CWX X VSS 1f
CWXB XB VSS 1f
.ends xor_tree
