* model bench, stage deck: c_stage in two three-stage chains loaded as in the ring, driven at the ring's own cadence
* The stage bench's chain (benches/stage_chain.sp); cadence and the vernier sweep of the separation: doc/benches/model.md.
* hf, hs: half-periods of the fast and slow chain's forward source (the range's T/2); the reverse
* source runs 2 dvf (2 dvs) longer a cycle, so the half-separation u falls by dvf (dvs) a cycle
* from uf0 (us0); measure/model.tcl sets the six from the static fit of the stage, with dvf and dvs
* negative, so that u walks up from the bottom of its sweep.
.include $ROOT/benches/wires.sp
.include $ROOT/benches/stage_chain.sp
.param hf=555p uf0=-90p dvf=-5p hs=1000p us0=-100p dvs=-14p
vdd vdd 0 {vdd}
* SLOW of the slow chain, static, through 50 ohm; the fast chain's SLOW is tied to ground
vsl sl_s 0 {vdd}
rsl sl_s sl 50

* --- fast chain (SLOW = 0): 30 cycles; xa's inputs rise at 2 ns + k 2 hf, xb's inputs fall 2 u earlier ---
vfs fs_s 0 pulse(0 {vdd} 2n 80p 80p {hf-80p} {2*hf})
rfs fs_s fs 50
vrs rs_s 0 pulse({vdd} 0 {2n-2*uf0} 80p 80p {hf+dvf-80p} {2*hf+2*dvf})
rrs rs_s rs 50
xfast fs rs 0 f r q vdd stage_chain

* --- slow chain (SLOW = 1): the same at hs, us0, dvs ---
vfs2 fs2_s 0 pulse(0 {vdd} 2n 80p 80p {hs-80p} {2*hs})
rfs2 fs2_s fs2 50
vrs2 rs2_s 0 pulse({vdd} 0 {2n-2*us0} 80p 80p {hs+dvs-80p} {2*hs+2*dvs})
rrs2 rs2_s rs2 50
xslow fs2 rs2 sl f2 r2 q2 vdd stage_chain

.option klu
.tran 2p {2n + 30*2*hs} 0 5p
.control
set num_threads=1
save v(vdd) v(f) v(r) v(q) v(f2) v(r2) v(q2)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = v(vdd)
let f = v(f)
let r = v(r)
let q = v(q)
wrdata model_stage_fast.dat vdd f r q
let f = v(f2)
let r = v(r2)
let q = v(q2)
wrdata model_stage_slow.dat vdd f r q
.endc
.end
