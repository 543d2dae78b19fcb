* preset bench: a slow-range str_ring whose N, X and QB start opposite their presets, beside a reference ring, and the reset currents
* Circuit, timing, data files and figures: doc/benches/preset.md.
.include $ROOT/spice/str_ring.sp
.include $ROOT/spice/sampler.sp

vdd vdd 0 {vdd}
* reset: high from the start, falls at 5 ns (its 5 ns minimum width), as in the ring bench
vrst rst_s 0 pulse({vdd} 0 4.95n 100p 100p 1u 2u)
rrst rst_s rst 50
* RANGE as the ring bench drives its slow ring: 0 through reset, flipped at release + 10 ns,
* which the RANGE latch must ignore; one source, a 50 ohm resistor to each ring
vrg rg_s 0 pwl(0 0 14.95n 0 15.05n {vdd})
rrgp rg_s rgp 50
rrgr rg_s rgr 50
* sampling clock, 100 MHz, 100 ps edges, first rising edge at 2 ns, as in the ring bench
vclk clk_s 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclkp clk_s clkp 50
rclkr clk_s clkr 50

* xpr: the ring whose N, X and QB start opposite their presets (.ic below); xref: the reference,
* from the operating point with RST high; its supply runs through vmr (0 V) for the reset current
xpr rst rgp a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 vdd 0 str_ring
vmr vdd vddr 0
xref rst rgr r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 vddr 0 str_ring
* each ring loaded by its sampler bank, each flop output by 5 fF, as in the ring bench
xsmp clkp a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qbp0 qbp1 qbp2 qbp3 qbp4 qbp5 qbp6 qbp7 qbp8 qbp9 qbp10 qbp11 qbp12 vdd 0 sampler
xsmr clkr r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7 qr8 qr9 qr10 qr11 qr12 qbr0 qbr1 qbr2 qbr3 qbr4 qbr5 qbr6 qbr7 qbr8 qbr9 qbr10 qbr11 qbr12 vdd 0 sampler
cqp0 qp0 0 5f
cqbp0 qbp0 0 5f
cqp1 qp1 0 5f
cqbp1 qbp1 0 5f
cqp2 qp2 0 5f
cqbp2 qbp2 0 5f
cqp3 qp3 0 5f
cqbp3 qbp3 0 5f
cqp4 qp4 0 5f
cqbp4 qbp4 0 5f
cqp5 qp5 0 5f
cqbp5 qbp5 0 5f
cqp6 qp6 0 5f
cqbp6 qbp6 0 5f
cqp7 qp7 0 5f
cqbp7 qbp7 0 5f
cqp8 qp8 0 5f
cqbp8 qbp8 0 5f
cqp9 qp9 0 5f
cqbp9 qbp9 0 5f
cqp10 qp10 0 5f
cqbp10 qbp10 0 5f
cqp11 qp11 0 5f
cqbp11 qbp11 0 5f
cqp12 qp12 0 5f
cqbp12 qbp12 0 5f
cqr0 qr0 0 5f
cqbr0 qbr0 0 5f
cqr1 qr1 0 5f
cqbr1 qbr1 0 5f
cqr2 qr2 0 5f
cqbr2 qbr2 0 5f
cqr3 qr3 0 5f
cqbr3 qbr3 0 5f
cqr4 qr4 0 5f
cqbr4 qbr4 0 5f
cqr5 qr5 0 5f
cqbr5 qbr5 0 5f
cqr6 qr6 0 5f
cqbr6 qbr6 0 5f
cqr7 qr7 0 5f
cqbr7 qbr7 0 5f
cqr8 qr8 0 5f
cqbr8 qbr8 0 5f
cqr9 qr9 0 5f
cqbr9 qbr9 0 5f
cqr10 qr10 0 5f
cqbr10 qbr10 0 5f
cqr11 qr11 0 5f
cqbr11 qbr11 0 5f
cqr12 qr12 0 5f
cqbr12 qbr12 0 5f

* the two reset fights of one stage, each on its own 0 V supply meter:
* SET = 1 against the low-Vt pfet stack (F = RB = 0); CLR = 1 against the nfet stack (F = RB = 1)
vmset vdd vdds 0
xfset 0 0 vdd 0 0 fsq fsqb vdds 0 c_stage
vmclr vdd vddc 0
xfclr vdd vdd 0 vdd 0 fcq fcqb vddc 0 c_stage

* every stage of xpr starts opposite its slow preset (Q of stages 0..12: 1110001110000; N = !Q,
* X = Q, QB = N): N at Q's preset level, X at its complement, QB at Q's preset level
.ic v(xpr.xs0.n)={vdd} v(xpr.xs0.x)=0 v(xpr.qb0)={vdd}
.ic v(xpr.xs1.n)={vdd} v(xpr.xs1.x)=0 v(xpr.qb1)={vdd}
.ic v(xpr.xs2.n)={vdd} v(xpr.xs2.x)=0 v(xpr.qb2)={vdd}
.ic v(xpr.xs3.n)=0 v(xpr.xs3.x)={vdd} v(xpr.qb3)=0
.ic v(xpr.xs4.n)=0 v(xpr.xs4.x)={vdd} v(xpr.qb4)=0
.ic v(xpr.xs5.n)=0 v(xpr.xs5.x)={vdd} v(xpr.qb5)=0
.ic v(xpr.xs6.n)={vdd} v(xpr.xs6.x)=0 v(xpr.qb6)={vdd}
.ic v(xpr.xs7.n)={vdd} v(xpr.xs7.x)=0 v(xpr.qb7)={vdd}
.ic v(xpr.xs8.n)={vdd} v(xpr.xs8.x)=0 v(xpr.qb8)={vdd}
.ic v(xpr.xs9.n)=0 v(xpr.xs9.x)={vdd} v(xpr.qb9)=0
.ic v(xpr.xs10.n)=0 v(xpr.xs10.x)={vdd} v(xpr.qb10)=0
.ic v(xpr.xs11.n)=0 v(xpr.xs11.x)={vdd} v(xpr.qb11)=0
.ic v(xpr.xs12.n)=0 v(xpr.xs12.x)={vdd} v(xpr.qb12)=0

.option klu
* release + 40 ns: some fifteen slow periods at ss_cold; 10 ps steps (the currents are integrated before linearize)
.tran 10p 45n 0 10p
.control
set num_threads=1
save v(vdd) v(rst) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10) v(a11) v(a12) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(xpr.xs0.n) v(xpr.xs1.n) v(xpr.xs2.n) v(xpr.xs3.n) v(xpr.xs4.n) v(xpr.xs5.n) v(xpr.xs6.n) v(xpr.xs7.n) v(xpr.xs8.n) v(xpr.xs9.n) v(xpr.xs10.n) v(xpr.xs11.n) v(xpr.xs12.n) v(xpr.xs0.x) v(xpr.xs1.x) v(xpr.xs2.x) v(xpr.xs3.x) v(xpr.xs4.x) v(xpr.xs5.x) v(xpr.xs6.x) v(xpr.xs7.x) v(xpr.xs8.x) v(xpr.xs9.x) v(xpr.xs10.x) v(xpr.xs11.x) v(xpr.xs12.x) v(xpr.qb0) v(xpr.qb1) v(xpr.qb2) v(xpr.qb3) v(xpr.qb4) v(xpr.qb5) v(xpr.qb6) v(xpr.qb7) v(xpr.qb8) v(xpr.qb9) v(xpr.qb10) v(xpr.qb11) v(xpr.qb12) i(vmr) i(vmset) i(vmclr)
run
* charge drawn by the reference ring and by each fight stage, integrated on the simulator's own steps
let qring = integ(i(vmr))
let qset = integ(i(vmset))
let qclr = integ(i(vmclr))
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = v(vdd)
let rst = v(rst)
let n0 = v(xpr.xs0.n)
let x0 = v(xpr.xs0.x)
let b0 = v(xpr.qb0)
let n1 = v(xpr.xs1.n)
let x1 = v(xpr.xs1.x)
let b1 = v(xpr.qb1)
let n2 = v(xpr.xs2.n)
let x2 = v(xpr.xs2.x)
let b2 = v(xpr.qb2)
let n3 = v(xpr.xs3.n)
let x3 = v(xpr.xs3.x)
let b3 = v(xpr.qb3)
let n4 = v(xpr.xs4.n)
let x4 = v(xpr.xs4.x)
let b4 = v(xpr.qb4)
let n5 = v(xpr.xs5.n)
let x5 = v(xpr.xs5.x)
let b5 = v(xpr.qb5)
let n6 = v(xpr.xs6.n)
let x6 = v(xpr.xs6.x)
let b6 = v(xpr.qb6)
let n7 = v(xpr.xs7.n)
let x7 = v(xpr.xs7.x)
let b7 = v(xpr.qb7)
let n8 = v(xpr.xs8.n)
let x8 = v(xpr.xs8.x)
let b8 = v(xpr.qb8)
let n9 = v(xpr.xs9.n)
let x9 = v(xpr.xs9.x)
let b9 = v(xpr.qb9)
let n10 = v(xpr.xs10.n)
let x10 = v(xpr.xs10.x)
let b10 = v(xpr.qb10)
let n11 = v(xpr.xs11.n)
let x11 = v(xpr.xs11.x)
let b11 = v(xpr.qb11)
let n12 = v(xpr.xs12.n)
let x12 = v(xpr.xs12.x)
let b12 = v(xpr.qb12)
let p0 = v(a0)
let p1 = v(a1)
let p2 = v(a2)
let p3 = v(a3)
let p4 = v(a4)
let p5 = v(a5)
let p6 = v(a6)
let p7 = v(a7)
let p8 = v(a8)
let p9 = v(a9)
let p10 = v(a10)
let p11 = v(a11)
let p12 = v(a12)
wrdata preset_ic.dat vdd rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12
let p0 = v(r0)
let p1 = v(r1)
let p2 = v(r2)
let p3 = v(r3)
let p4 = v(r4)
let p5 = v(r5)
let p6 = v(r6)
let p7 = v(r7)
let p8 = v(r8)
let p9 = v(r9)
let p10 = v(r10)
let p11 = v(r11)
let p12 = v(r12)
wrdata preset_ref.dat vdd rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12
wrdata reset_current.dat vdd rst qring qset qclr
.endc
.end
