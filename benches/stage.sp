* stage bench: one c_stage (xd) loaded as in the ring, its delay against input separation.
* xa stands for the stage before (its Q is F of xd), xb for the stage after (its QB is RB of xd,
* its Q is the reverse event Q(i+1)). Each Q carries the next stage's F input, a tg_dff input and
* the estimated 3 fF wire; each QB the previous stage's RB input and 1.5 fF, as in spice/str_ring.sp.
* 13 cycles of 4 ns; in cycle k the reverse edge is moved by -500 -300 -200 -120 -60 -30 0 30 60 120 200 300 500 ps against the forward one.
* Writes stage.dat (time vdd f r q) for measure/stage.tcl, which fits
*   t_q = (t_f + t_r)/2 + Dmean + sqrt(Dch^2 + ((t_f - t_r)/2 - smean)^2)
* separately for rising and falling q, all times at 50% of the Q nodes.
vdd vdd 0 {vdd}
* forward source: xa switches with both its inputs tied to it
vfs fs_s 0 pwl(0 0 1000p 0 1080p {vdd} 3000p {vdd} 3080p 0 5000p 0 5080p {vdd} 7000p {vdd} 7080p 0 9000p 0 9080p {vdd} 11000p {vdd} 11080p 0 13000p 0 13080p {vdd} 15000p {vdd} 15080p 0 17000p 0 17080p {vdd} 19000p {vdd} 19080p 0 21000p 0 21080p {vdd} 23000p {vdd} 23080p 0 25000p 0 25080p {vdd} 27000p {vdd} 27080p 0 29000p 0 29080p {vdd} 31000p {vdd} 31080p 0 33000p 0 33080p {vdd} 35000p {vdd} 35080p 0 37000p 0 37080p {vdd} 39000p {vdd} 39080p 0 41000p 0 41080p {vdd} 43000p {vdd} 43080p 0 45000p 0 45080p {vdd} 47000p {vdd} 47080p 0 49000p 0 49080p {vdd} 51000p {vdd} 51080p 0)
rfs fs_s fs 50
* reverse source, inverted: xb's Q falls as xa's Q rises
vrs rs_s 0 pwl(0 {vdd} 500p {vdd} 580p 0 2500p 0 2580p {vdd} 4700p {vdd} 4780p 0 6700p 0 6780p {vdd} 8800p {vdd} 8880p 0 10800p 0 10880p {vdd} 12880p {vdd} 12960p 0 14880p 0 14960p {vdd} 16940p {vdd} 17020p 0 18940p 0 19020p {vdd} 20970p {vdd} 21050p 0 22970p 0 23050p {vdd} 25000p {vdd} 25080p 0 27000p 0 27080p {vdd} 29030p {vdd} 29110p 0 31030p 0 31110p {vdd} 33060p {vdd} 33140p 0 35060p 0 35140p {vdd} 37120p {vdd} 37200p 0 39120p 0 39200p {vdd} 41200p {vdd} 41280p 0 43200p 0 43280p {vdd} 45300p {vdd} 45380p 0 47300p 0 47380p {vdd} 49500p {vdd} 49580p 0 51500p 0 51580p {vdd})
rrs rs_s rs 50
xa fs fs 0 0 0 f fab vdd 0 c_stage
xb rs rs 0 0 0 r rb vdd 0 c_stage
xd f rb 0 0 0 q qb vdd 0 c_stage
* loads of q (stage after: F) and qb (stage before: RB), and of f and r likewise
xlq q fs 0 0 0 lq lqb vdd 0 c_stage
xlqb rs qb 0 0 0 lb lbb vdd 0 c_stage
xlr r fs 0 0 0 lr lrb vdd 0 c_stage
xffq q 0 ffq ffqb vdd 0 tg_dff
xfff f 0 fff fffb vdd 0 tg_dff
xffr r 0 ffr ffrb vdd 0 tg_dff
cwq q 0 3f
cwqb qb 0 1.5f
cwf f 0 3f
cwrb rb 0 1.5f
cwr r 0 3f
.option klu
.tran 2p 53n 0 5p
.control
set num_threads=1
save v(vdd) v(f) v(r) v(q)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = v(vdd)
let f = v(f)
let r = v(r)
let q = v(q)
wrdata stage.dat vdd f r q
.endc
.end
