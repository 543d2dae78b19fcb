* model bench, ring deck: the two ranges of str_ring, each loaded by its sampler bank, run long enough for the model's period
* Circuit and timing: doc/benches/model.md (as benches/ring.sp, RANGE pins static, release + 90 ns).
.include $ROOT/spice/str_ring.sp
.include $ROOT/spice/sampler.sp

vdd vdd 0 {vdd}
* reset: high from the start (every latch starts forced), falls at 5 ns
vrst rst_s 0 pulse({vdd} 0 4.95n 100p 100p 1u 2u)
rrst rst_s rst 50
* range pins, static: fast ring RANGE = 1, slow ring RANGE = 0
vrgf rgf_s 0 {vdd}
rrgf rgf_s rgf 50
vrgs rgs_s 0 0
rrgs rgs_s rgs 50
* sampling clock, 100 MHz, 100 ps edges, first rising edge at 2 ns
vclk clk_s 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclkf clk_s clkf 50
rclks clk_s clks 50

xrf rst rgf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 vdd 0 str_ring
xrs rst rgs s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 vdd 0 str_ring
xsmf clkf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qbf0 qbf1 qbf2 qbf3 qbf4 qbf5 qbf6 qbf7 qbf8 qbf9 qbf10 qbf11 qbf12 vdd 0 sampler
xsms clks s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11 qs12 qbs0 qbs1 qbs2 qbs3 qbs4 qbs5 qbs6 qbs7 qbs8 qbs9 qbs10 qbs11 qbs12 vdd 0 sampler
* each flop output carries 5 fF for the XOR-tree input that loads it in the whole circuit
cqf0 qf0 0 5f
cqbf0 qbf0 0 5f
cqf1 qf1 0 5f
cqbf1 qbf1 0 5f
cqf2 qf2 0 5f
cqbf2 qbf2 0 5f
cqf3 qf3 0 5f
cqbf3 qbf3 0 5f
cqf4 qf4 0 5f
cqbf4 qbf4 0 5f
cqf5 qf5 0 5f
cqbf5 qbf5 0 5f
cqf6 qf6 0 5f
cqbf6 qbf6 0 5f
cqf7 qf7 0 5f
cqbf7 qbf7 0 5f
cqf8 qf8 0 5f
cqbf8 qbf8 0 5f
cqf9 qf9 0 5f
cqbf9 qbf9 0 5f
cqf10 qf10 0 5f
cqbf10 qbf10 0 5f
cqf11 qf11 0 5f
cqbf11 qbf11 0 5f
cqf12 qf12 0 5f
cqbf12 qbf12 0 5f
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
.tran 5p 95n 0 10p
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
wrdata model_ring_fast.dat vdd rst clk p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12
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
wrdata model_ring_slow.dat vdd rst clk p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12
.endc
.end
