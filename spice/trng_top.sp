* trng_top: the whole entropy source (ring, sampler, XOR tree, output buffer); doc/blocks.md
.subckt trng_top VDD VSS CLK RST RANGE OUT
XRING RST RANGE P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 VDD VSS str_ring
XSMP CLK P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 VDD VSS sampler
XTREE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 X VDD VSS xor_tree
XBUF X OUT VDD VSS out_buffer
* estimated wire load: X from the last tree level to the buffer, about 20 um
CWX X VSS 3f
.ends trng_top
