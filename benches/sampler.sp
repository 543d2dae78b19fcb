* sampler bench: one tg_dff behind a ring-like phase, D edges bisected and swept across CLK, with
* the flop holding either level from the clock before. Steps and figures: doc/benches/sampler.md.
* Writes sampler_rise_NN.dat and sampler_fall_NN.dat (the old level held) and sampler_riseh_NN.dat
* and sampler_fallh_NN.dat (the new level held), (time vdd clk p q m mb off), for measure/sampler.tcl.
.include $ROOT/benches/wires.sp

* Phase source edge (100 ps, start ts): tb + k1 ps + k2 0.1 fs + k3 1e-19 s + doff. Integer steps
* keep the bisection exact, since ngspice hands a vector to alterparam with 6 digits.
.param pol=1 hold=0 tb=2.45n k1=0 k2=0 k3=0 doff=0
.param ts={tb + k1*1e-12 + k2*1e-16 + k3*1e-19 + doff}
.param sa={vdd*(1-pol)} sb={vdd*pol}
* level loaded at the first CLK edge: the old level sa (hold 0) or the new level sb (hold 1)
.param sp={sa + hold*(sb - sa)}

vdd vdd 0 {vdd}
* RST (active high) holds the driver and its neighbours cleared for the first 0.25 ns
vrst rst_s 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rrst rst_s rst 50
* CLK: a first rising edge at 1.25 ns loads the phase's starting level (the driver's Q settles on it by
* about 1 ns at ss_hot, from F at 0.4 ns); the measured one at 2.5 ns
vclk clk_s 0 pwl(0 0 1.2n 0 1.3n {vdd} 1.7n {vdd} 1.8n 0 2.45n 0 2.55n {vdd})
rclk clk_s clk 50
* phase source: level sp from 0.4 ns, loaded at the first CLK edge; sa from 1.4 ns, once that edge
* has closed the master; final level sb after the swept edge
vph ph_s 0 pwl(0 0 0.3n 0 0.4n {sp} 1.30n {sp} 1.40n {sa} {ts} {sa} {ts+100p} {sb})
rph ph_s ph 50

* The phase p: Q of a c_stage driver, loaded as in the ring (next stage's F, the flop's D and the
* drawn wire on Q; previous stage's RB and the drawn wire on QB: benches/wires.sp).
xdrv ph ph 0 rst 0 p pb vdd 0 c_stage
xnext p ph 0 rst 0 nq nqb vdd 0 c_stage
xprev ph pb 0 rst 0 rq rqb vdd 0 c_stage
cwp p 0 {cwire_p}
cwpb pb 0 {cwire_qb}

* Clock: a copy of the sampler's buffer (spice/sampler.sp, XB1 and XB2) drives the flop's CK on
* the net ckd, with the spine's 20 fF and 20 fF for the other 12 flops' CK inputs.
xmb1n clkn clk 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb1p clkn clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmb2n ckd clkn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmb2p ckd clkn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
cwclkn clkn 0 1.5f
cwckd ckd 0 20f
cck12 ckd 0 20f
* the flop under test
xff p ckd q0 qb0 vdd 0 tg_dff
* flop 0's load: its level-1 tg_xor input pair and 2 fF of wire on each rail, as in spice/xor_tree.sp
* (select pair held at 0, so each rail's TG into the cell conducts)
xx q0 qb0 0 vdd y yb vdd 0 tg_xor
cwq0 q0 0 2f
cwqb0 qb0 0 2f

.option klu
.control
set num_threads=1
save v(vdd) v(clk) v(p) v(q0) v(xff.m) v(xff.mb)
set wr_singlescale
set wr_vecnames
option numdgt=7
* pol 1: rising phase, pol 0: falling. A run captures when the flop's master ends on the phase's
* new level (mb above m for a rising phase): its sign is decided long before Q settles.
* hold 0: the flop holds the phase's old level from the clock before (three bisection levels and
* eight sweep runs, for the balance point, clock-to-Q and tau); hold 1: it holds the new level (one
* bisection level, 1 ps, and a run either side of the balance point, for the balance point only).
foreach hold 0 1
alterparam hold = $hold
if $hold = 0
  set offs = ( -1e-10 -1e-12 -1e-13 -1e-14 -1e-15 -1e-16 1e-14 1e-12 )
  set nlev = 3
else
  set offs = ( -1e-12 1e-12 )
  set nlev = 1
end
foreach pol 1 0
  alterparam pol = $pol
  alterparam doff = 0
  if $pol = 1
    set name = rise
    if $hold = 1
      set name = riseh
    end
  else
    set name = fall
    if $hold = 1
      set name = fallh
    end
  end
  * bisections of the phase edge on integer steps: 1 ps, 0.1 fs, 1e-19 s
  alterparam k1 = 0
  alterparam k2 = 0
  alterparam k3 = 0
  foreach level 1 2 3
    if $level <= $nlev
      if $level = 1
        set lo = -1000
        set hi = 500
      end
      if $level = 2
        set lo = 0
        set hi = 10000
      end
      if $level = 3
        set lo = 0
        set hi = 1000
      end
      while $hi - $lo > 1
        let mid = floor(($lo + $hi) / 2)
        alterparam k$level = $&mid
        reset
        tran 1p 5n 0 5p
        let dm = v(xff.mb)[length(time) - 1] - v(xff.m)[length(time) - 1]
        let dq = dm * (2 * $pol - 1)
        if dq > 0
          set lo = "$&mid"
        else
          set hi = "$&mid"
        end
        destroy all
      end
      * the level's captured side stays, and the next level bisects above it
      alterparam k$level = $lo
      set k$level = "$lo"
      echo $name: level $level step at $lo
    end
  end
  * sweep: the edge moved from the balance point (half a last step above the captured side)
  if $nlev = 3
    let kh = $k3 + 0.5
    alterparam k3 = $&kh
  else
    let kh = $k1 + 0.5
    alterparam k1 = $&kh
  end
  set idx = 0
  foreach d $offs
    alterparam doff = $d
    reset
    tran 1p 6.5n 0 5p
    linearize v(vdd) v(clk) v(p) v(q0) v(xff.m) v(xff.mb)
    let vdd = v(vdd)
    let clk = v(clk)
    let p = v(p)
    let q = v(q0)
    let m = v(xff.m)
    let mb = v(xff.mb)
    let off = vdd * 0 + $d
    if $idx < 10
      wrdata sampler_{$name}_0{$idx}.dat vdd clk p q m mb off
    else
      wrdata sampler_{$name}_{$idx}.dat vdd clk p q m mb off
    end
    let nidx = $idx + 1
    set idx = "$&nidx"
    destroy all
  end
end
end
.endc
.end
