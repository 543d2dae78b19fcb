* Body of the whole-circuit benches (benches/top.sp, benches/top_slow.sp set range_v).
.include $ROOT/spice/str_ring.sp
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/xor_tree.sp
.include $ROOT/spice/trng_top.sp

vdd vdd 0 {vdd}
* RST high from the start, released at 5 ns
vrst rst_s 0 pulse({vdd} 0 4.95n 100p 100p 10u 20u)
rrst rst_s rst 50
vrg rg_s 0 {range_v}
rrg rg_s rg 50
* CLK 100 MHz, rising 50% points at 7 ns + k 10 ns
vclk clk_s 0 pulse(0 {vdd} 6.95n 100p 100p 4.9n 10n)
rclk clk_s clk 50
xdut vdd 0 clk rst rg out trng_top
* the load that OUT drives
cout out 0 2p

.option klu
.tran 50p 2032n 0 20p
.control
set num_threads=1
save v(vdd) v(rst) v(clk) v(rg) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.x) v(out) i(vdd)
save v(xdut.xsmp.ckd) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8) v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12)
run
meas tran ivdd avg i(vdd) from=37n to=2027n
let power_mw = -ivdd*v(vdd)[1]*1000
echo "power_mw = $&power_mw"
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = v(vdd)
let rst = v(rst)
let clk = v(clk)
let range = v(rg)
let q0 = v(xdut.q0)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
let q3 = v(xdut.q3)
let q4 = v(xdut.q4)
let q5 = v(xdut.q5)
let q6 = v(xdut.q6)
let q7 = v(xdut.q7)
let q8 = v(xdut.q8)
let q9 = v(xdut.q9)
let q10 = v(xdut.q10)
let q11 = v(xdut.q11)
let q12 = v(xdut.q12)
let x = v(xdut.x)
let out = v(out)
wrdata top.dat vdd rst clk range q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 x out
let ckd = v(xdut.xsmp.ckd)
let p0 = v(xdut.p0)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p3 = v(xdut.p3)
let p4 = v(xdut.p4)
let p5 = v(xdut.p5)
let p6 = v(xdut.p6)
let p7 = v(xdut.p7)
let p8 = v(xdut.p8)
let p9 = v(xdut.p9)
let p10 = v(xdut.p10)
let p11 = v(xdut.p11)
let p12 = v(xdut.p12)
wrdata top_d.dat vdd ckd p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12
* ngspice's own CPU time for the CI record (measure/cputime.tcl): its /proc stat line
shell echo ngspice CPU record follows
shell cat /proc/$$/stat
.endc
