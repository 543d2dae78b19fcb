* ring bench: the two ranges of the self-timed ring, each str_ring loaded by its sampler bank, RANGE flipped after release
* Circuit, timing and data files: doc/benches/ring.md.
.include $ROOT/benches/ring_fast.inc

* the slow ring: RANGE = 0 through reset, flipped to 1 at release + 10 ns, which the latch must ignore
vrgs rgs_s 0 pwl(0 0 14.95n 0 15.05n {vdd})
rrgs rgs_s rgs 50
rclks clk_s clks 50

xrs rst rgs s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 vdd 0 str_ring
xsms clks s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11 qs12 qbs0 qbs1 qbs2 qbs3 qbs4 qbs5 qbs6 qbs7 qbs8 qbs9 qbs10 qbs11 qbs12 vdd 0 sampler
* 5 fF on each flop output, as in the fast ring's bank
cqs0 qs0 0 5f
cqbs0 qbs0 0 5f
cqs1 qs1 0 5f
cqbs1 qbs1 0 5f
cqs2 qs2 0 5f
cqbs2 qbs2 0 5f
cqs3 qs3 0 5f
cqbs3 qbs3 0 5f
cqs4 qs4 0 5f
cqbs4 qbs4 0 5f
cqs5 qs5 0 5f
cqbs5 qbs5 0 5f
cqs6 qs6 0 5f
cqbs6 qbs6 0 5f
cqs7 qs7 0 5f
cqbs7 qbs7 0 5f
cqs8 qs8 0 5f
cqbs8 qbs8 0 5f
cqs9 qs9 0 5f
cqbs9 qbs9 0 5f
cqs10 qs10 0 5f
cqbs10 qbs10 0 5f
cqs11 qs11 0 5f
cqbs11 qbs11 0 5f
cqs12 qs12 0 5f
cqbs12 qbs12 0 5f

.option klu
.tran 2p 95n 0 10p
.control
set num_threads=1
save v(vdd) v(rst) v(clkf) v(clks) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = v(vdd)
let rst = v(rst)
let clk = v(clkf)
let p0 = v(f0)
let p1 = v(f1)
let p2 = v(f2)
let p3 = v(f3)
let p4 = v(f4)
let p5 = v(f5)
let p6 = v(f6)
let p7 = v(f7)
let p8 = v(f8)
let p9 = v(f9)
let p10 = v(f10)
let p11 = v(f11)
let p12 = v(f12)
wrdata ring_fast.dat vdd rst clk p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12
let clk = v(clks)
let p0 = v(s0)
let p1 = v(s1)
let p2 = v(s2)
let p3 = v(s3)
let p4 = v(s4)
let p5 = v(s5)
let p6 = v(s6)
let p7 = v(s7)
let p8 = v(s8)
let p9 = v(s9)
let p10 = v(s10)
let p11 = v(s11)
let p12 = v(s12)
wrdata ring_slow.dat vdd rst clk p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12
* ngspice's own CPU time for the CI record (measure/cputime.tcl): its /proc stat line
shell echo ngspice CPU record follows
shell cat /proc/$$/stat
.endc
.end
