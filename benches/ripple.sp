* ripple bench (stretch row): the fast ring and ref_iro5 on rippled supplies; doc/benches/ripple.md
.include $ROOT/spice/str_ring.sp
.include $ROOT/spice/sampler.sp

vsupa supa 0 sin({vdd} 25m 20Meg)
rsupa supa vstr 1
vsupb supb 0 sin({vdd} 25m 20Meg)
rsupb supb viro 1
vrst rst_s 0 pulse({vdd} 0 4.95n 100p 100p 1u 2u)
rrst rst_s rst 50
ven en_s 0 pulse(0 {vdd} 4.95n 100p 100p 1u 2u)
ren en_s en 50
vrg rg_s 0 {vdd}
rrg rg_s rg 50
vclk clk_s 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclk clk_s clk 50

xr rst rg p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 vstr 0 str_ring
xsm clk p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 vstr 0 sampler
cq0 q0 0 5f
cqb0 qb0 0 5f
cq1 q1 0 5f
cqb1 qb1 0 5f
cq2 q2 0 5f
cqb2 qb2 0 5f
cq3 q3 0 5f
cqb3 qb3 0 5f
cq4 q4 0 5f
cqb4 qb4 0 5f
cq5 q5 0 5f
cqb5 qb5 0 5f
cq6 q6 0 5f
cqb6 qb6 0 5f
cq7 q7 0 5f
cqb7 qb7 0 5f
cq8 q8 0 5f
cqb8 qb8 0 5f
cq9 q9 0 5f
cqb9 qb9 0 5f
cq10 q10 0 5f
cqb10 qb10 0 5f
cq11 q11 0 5f
cqb11 qb11 0 5f
cq12 q12 0 5f
cqb12 qb12 0 5f
xi en y viro 0 ref_iro5
* load of the inverter ring: one minimum inverter and its wire
xlp yl y viro viro sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xln yl y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
cwy y 0 2f

.option klu
.tran 2p 135n 0 10p
.control
set num_threads=1
save v(rst) v(vstr) v(viro) v(p12) v(y)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
let rst = v(rst)
let vstr = v(vstr)
let viro = v(viro)
let p12 = v(p12)
let y = v(y)
wrdata ripple.dat rst vstr viro p12 y
* ngspice's own CPU time for the CI record (measure/cputime.tcl): its /proc stat line
shell echo ngspice CPU record follows
shell cat /proc/$$/stat
.endc
.end
