# c_stage: the slowed reverse path (SLOW), its topology and its rise/fall

Figures from scratch copies of the stage bench (two chains, SLOW = 0 and 1; schematic, estimated
wire loads) unless a bench is named.

## 1. One switched capacitor on QB: reverse rise/fall of 100-220 ps
**Failure.** The first form kept QB as one inverter after Q and switched a MOS capacitor (an nfet
and a pfet, gate on the capacitor node) onto QB through a transmission gate. Drr/Dff in the slow
range tracked over corners (2.59 at tt, 2.56 at ss_cold), but the slow chain's rising and falling
fits differed by 100 ps at tt and 220 ps at ss_cold (smean 227/122 ps at tt): QB rises through the
pfet and falls through the nfet, and with a 30 fF load the whole slowing sits on one device type.
Balancing it at tt needed a 3 um pfet on Q (a switching node of every stage in the fast range).

**Cause.** Each reverse edge held one slowed transition, P-driven in one direction and N-driven in
the other, so the P/N ratio of the inverter set the rise/fall difference and its drift.

**Fix.** QB now comes from the core node N through two inverters (N -> X -> QB; QB = N = not Q),
with a switched MOS capacitor on X and on QB. Each reverse edge then holds one P-driven and one
N-driven slowed transition. The inverter that drove QB from Q is gone, so Q carries no more gate
than before; X is the one new switching node of the fast range (about 2.5 fF with the switch's
junctions).

## 2. Equal capacitors on X and QB: reverse rise/fall of 40-120 ps
**Failure.** With equal inverters and equal capacitors the slow chain's reverse rise/fall was
+38 ps at tt and +119 ps at ss_hot (stage bench, `risefall_rev_slow_ps`), and the slow ring's high
time fell 202 ps short of its low time at ss_hot (ring bench, parity duty 5.3%).

**Cause.** A slowed edge is a slow ramp on the next gate. A rising ramp turns an nfet on at
Vtn (about 0.5 V), a falling one turns a pfet on only near VDD - |Vtp| (about 0.9 V at tt), and
the pfet then drives a large capacitor with little overdrive: X -> QB took 418 ps when QB rose and
135 ps when it fell, against 289 ps and 115 ps for N -> X (tt). The inverter's trip point barely
moves with its widths (0.80-0.85 V for pfet widths 0.85-2.5 um).

**Fix.** A smaller capacitor on QB than on X (0.97 x 0.97 against 1.72 x 1.72 um): the slowing sits
mostly on X, whose next gate's threshold asymmetry then pairs with X's own drive (a P-driven X
edge feeds an nfet that turns on early, an N-driven one feeds a pfet that turns on late). The
slow RB edge that remains keeps the slow range's Charlie parameter at 31-80 ps (11-24 ps in the
fast range), which widens the slow range's window of Drr. With X alone slowed (0.42 x 0.42 on QB)
the reverse rise/fall took the other sign (-53 ps at tt) and the slow slope rose to 0.87 at ss_hot.

## 3. The fast reverse delay goes as L squared
**Failure.** With minimum inverters (L = 0.15) the fast reverse path is one output-inverter delay
shorter than before (QB no longer waits for Q): Drr/Dff 0.9-1.03, fast slope 0.88 (token-limited
side, clustering in the ring bench at tt: fast spread 11%, parity duty 99.6%).

**Fix.** Longer inverters: L = 0.25 gave Drr/Dff 1.25-1.34 and L = 0.4 gave 1.8 (gate area and
drive both scale with L). The pfets are at L = 0.21 and the nfets at L = 0.3, for a fast slope of
0.16-0.39 over the four corners (stage bench).

## 4. The stage's rise/fall drifts with temperature (open)
**Failure.** The stage's own rise/fall difference (`risefall_ps`, stage bench) is +6 ps at tt, -56 ps
at ss_cold, +59 ps at ss_hot and -11 ps at ff_cold, and the ring's high and low times follow it
(doc/attempts/parity_duty.md).

**Cause.** The 3-high stacks drift unlike the single-device output inverter: from tt to ss_cold the
pfet stack's delay grows 1.83 times and the output pfet's 1.55 times (the stack's inner devices
lose overdrive to body effect at high |Vtp|); from tt to ss_hot the nfet stack's grows 1.81 times
and the output nfet's 1.55 times. Pairing a stack edge with an inverter edge cancels N/P drift
only where the two drift alike.

**Not fixed.** MNO was moved to place tt between the cold corners and ss_hot. A cure needs the
output stage to drift as the stacks do (stacked output devices, at a cost in N load and power) or
stacks without the series reset cut devices; both change the cell's topology.
