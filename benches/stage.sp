* stage bench: c_stage in two three-stage chains loaded as in the ring, SLOW = 0 and SLOW = 1, delay against input separation, and the energy of the stage under test
* Chain, loads, sweeps and the data files: doc/benches/stage.md.
.include $ROOT/benches/wires.sp
.include $ROOT/benches/stage_chain.sp
vdd vdd 0 {vdd}
* SLOW of the slow chain, static, through 50 ohm; the fast chain's SLOW is tied to ground
vsl sl_s 0 {vdd}
rsl sl_s sl 50

* --- fast chain (SLOW = 0): 13 cycles of 4 ns, reverse edge moved by -700 -480 -320 -230 -170 -120 -80 -40 0 60 150 300 500 ps (denser where the Charlie region lies; to -700 ps so that the fit spans it at ss_hot) ---
* forward source: xa switches with both its inputs tied to it
vfs fs_s 0 pwl(0 0 1000p 0 1080p {vdd} 3000p {vdd} 3080p 0 5000p 0 5080p {vdd} 7000p {vdd} 7080p 0 9000p 0 9080p {vdd} 11000p {vdd} 11080p 0 13000p 0 13080p {vdd} 15000p {vdd} 15080p 0 17000p 0 17080p {vdd} 19000p {vdd} 19080p 0 21000p 0 21080p {vdd} 23000p {vdd} 23080p 0 25000p 0 25080p {vdd} 27000p {vdd} 27080p 0 29000p 0 29080p {vdd} 31000p {vdd} 31080p 0 33000p 0 33080p {vdd} 35000p {vdd} 35080p 0 37000p 0 37080p {vdd} 39000p {vdd} 39080p 0 41000p 0 41080p {vdd} 43000p {vdd} 43080p 0 45000p 0 45080p {vdd} 47000p {vdd} 47080p 0 49000p 0 49080p {vdd} 51000p {vdd} 51080p 0)
rfs fs_s fs 50
* reverse source, inverted: xb's Q falls as xa's Q rises
vrs rs_s 0 pwl(0 {vdd} 300p {vdd} 380p 0 2300p 0 2380p {vdd} 4520p {vdd} 4600p 0 6520p 0 6600p {vdd} 8680p {vdd} 8760p 0 10680p 0 10760p {vdd} 12770p {vdd} 12850p 0 14770p 0 14850p {vdd} 16830p {vdd} 16910p 0 18830p 0 18910p {vdd} 20880p {vdd} 20960p 0 22880p 0 22960p {vdd} 24920p {vdd} 25000p 0 26920p 0 27000p {vdd} 28960p {vdd} 29040p 0 30960p 0 31040p {vdd} 33000p {vdd} 33080p 0 35000p 0 35080p {vdd} 37060p {vdd} 37140p 0 39060p 0 39140p {vdd} 41150p {vdd} 41230p 0 43150p 0 43230p {vdd} 45300p {vdd} 45380p 0 47300p 0 47380p {vdd} 49500p {vdd} 49580p 0 51500p 0 51580p {vdd})
rrs rs_s rs 50
xfast fs rs 0 f r q vdd stage_chain

* --- slow chain (SLOW = 1): 13 cycles of 8 ns, reverse edge moved by -2400 -1800 -1400 -1100 -900 -750 -600 -450 -300 -150 0 250 750 ps ---
vfs2 fs2_s 0 pwl(0 0 3500p 0 3580p {vdd} 7500p {vdd} 7580p 0 11500p 0 11580p {vdd} 15500p {vdd} 15580p 0 19500p 0 19580p {vdd} 23500p {vdd} 23580p 0 27500p 0 27580p {vdd} 31500p {vdd} 31580p 0 35500p 0 35580p {vdd} 39500p {vdd} 39580p 0 43500p 0 43580p {vdd} 47500p {vdd} 47580p 0 51500p 0 51580p {vdd} 55500p {vdd} 55580p 0 59500p 0 59580p {vdd} 63500p {vdd} 63580p 0 67500p 0 67580p {vdd} 71500p {vdd} 71580p 0 75500p 0 75580p {vdd} 79500p {vdd} 79580p 0 83500p 0 83580p {vdd} 87500p {vdd} 87580p 0 91500p 0 91580p {vdd} 95500p {vdd} 95580p 0 99500p 0 99580p {vdd} 103500p {vdd} 103580p 0)
rfs2 fs2_s fs2 50
vrs2 rs2_s 0 pwl(0 {vdd} 1100p {vdd} 1180p 0 5100p 0 5180p {vdd} 9700p {vdd} 9780p 0 13700p 0 13780p {vdd} 18100p {vdd} 18180p 0 22100p 0 22180p {vdd} 26400p {vdd} 26480p 0 30400p 0 30480p {vdd} 34600p {vdd} 34680p 0 38600p 0 38680p {vdd} 42750p {vdd} 42830p 0 46750p 0 46830p {vdd} 50900p {vdd} 50980p 0 54900p 0 54980p {vdd} 59050p {vdd} 59130p 0 63050p 0 63130p {vdd} 67200p {vdd} 67280p 0 71200p 0 71280p {vdd} 75350p {vdd} 75430p 0 79350p 0 79430p {vdd} 83500p {vdd} 83580p 0 87500p 0 87580p {vdd} 91750p {vdd} 91830p 0 95750p 0 95830p {vdd} 100250p {vdd} 100330p 0 104250p 0 104330p {vdd})
rrs2 rs2_s rs2 50
xslow fs2 rs2 sl f2 r2 q2 vdd stage_chain

.option klu
.tran 2p 105n 0 5p
.control
set num_threads=1
save v(vdd) v(f) v(r) v(q) i(v.xfast.vxd) v(f2) v(r2) v(q2)
run
* charge drawn by the measured stage xd of the fast chain, integrated on the simulator's own steps
let qdd = integ(i(v.xfast.vxd))
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = v(vdd)
let f = v(f)
let r = v(r)
let q = v(q)
wrdata stage_fast.dat vdd f r q qdd
let f = v(f2)
let r = v(r2)
let q = v(q2)
wrdata stage_slow.dat vdd f r q
.endc
.end
