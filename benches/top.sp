* top bench: the whole circuit (trng_top) in the fast range, OUT into 2 pF.
* CLK 100 MHz with 100 ps edges through 50 ohm (rising 50% points at 7 ns + k 10 ns); RST and
* RANGE through 50 ohm with 100 ps edges. RST (active high) falls at 5 ns; measure/top.tcl takes
* the 200 rising CLK edges from 30 ns after release (37 ns .. 2027 ns) and reads every sampled
* bit, X and OUT 3 ns after each. Power is the mean VDD current over those 200 cycles.
* Writes top.dat (time vdd rst clk q0..q12 x out).
.include $ROOT/spice/str_ring.sp
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/xor_tree.sp
.include $ROOT/spice/trng_top.sp

vdd vdd 0 {vdd}
vrst rst_s 0 pulse({vdd} 0 4.95n 100p 100p 10u 20u)
rrst rst_s rst 50
vrg rg_s 0 {vdd}
rrg rg_s rg 50
vclk clk_s 0 pulse(0 {vdd} 6.95n 100p 100p 4.9n 10n)
rclk clk_s clk 50
xdut vdd 0 clk rst rg out trng_top
* the load that OUT drives
cout out 0 2p

.option klu
.tran 50p 2032n 0 20p
.control
set num_threads=1
save v(vdd) v(rst) v(clk) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.x) v(out) i(vdd)
run
meas tran ivdd avg i(vdd) from=37n to=2027n
let power_mw = -ivdd*v(vdd)[1]*1000
echo "power_mw = $&power_mw"
linearize v(vdd) v(rst) v(clk) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.x) v(out)
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = v(vdd)
let rst = v(rst)
let clk = v(clk)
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
wrdata top.dat vdd rst clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 x out
.endc
.end
