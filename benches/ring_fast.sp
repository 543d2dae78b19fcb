* ring bench, fast range alone: str_ring at RANGE = 1 loaded by its sampler bank, RANGE flipped after release
* The fast half of benches/ring.sp (same sources and loads), run to release + 70 ns: the fast range's window (from
* release + 30 ns) holds some 40 intervals at its slowest corner; doc/benches/ring.md.
.include $ROOT/benches/ring_fast.inc

.option klu
.tran 2p 75n 0 10p
.control
set num_threads=1
save v(vdd) v(rst) v(clkf) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12)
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
* ngspice's own CPU time for the CI record (measure/cputime.tcl): its /proc stat line
shell echo ngspice CPU record follows
shell cat /proc/$$/stat
.endc
.end
