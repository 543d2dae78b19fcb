# Stage bench (`benches/stage.sp`, `measure/stage.tcl`)

Run: `signoff sim signoff/entropy.toml stage --corner C --samples 0` (CI runs it at every corner
through the rows `stage_slope_fast` and `stage_slope_slow` in `signoff/entropy.toml`).

## Circuit
Two copies of the same three-stage chain side by side, one with SLOW = 0 (fast chain) and one with
SLOW = 1 (slow chain; SLOW from a static source through 50 ohm). The chain is the subcircuit
`stage_chain` of `benches/stage_chain.sp`, which the model bench's stage deck
(`benches/model_stage.sp`) instantiates too. In each chain:

| instance | role |
|---|---|
| `xa` | the stage before the stage under test, both inputs tied to the forward source: its Q is `f`, the forward input F of `xd` |
| `xb` | the stage after, both inputs tied to the inverted reverse source: its Q is `r` (the reverse event Q(i+1)), its QB is `rb`, the RB input of `xd` |
| `xd` | the stage under test: Q is `q` |
| `xlq`, `xlqb`, `xlr` | loads as in the ring: the next stage's F on `q`, the previous stage's RB on `qb`, the next stage's F on `r` |
| `xffq`, `xfff`, `xffr` | a tg_dff on each Q node (its D input inverter), as the sampler loads the ring |
| `vxd` | 0 V in series with `xd`'s VDD: `xd`'s own supply current, `i(v.xfast.vxd)` in the fast chain |
| `cw*` | stage-to-stage wires as drawn: 3 fF on each Q node (`cwire_p`), 2.9 fF on each QB node (`cwire_qb`), from `benches/wires.sp`, which the stage, sampler and model benches include |

c_stage is the extracted layout in `signoff/entropy.toml` (its layout key), so each stage carries
its own drawn wiring (Q 3.81, F 1.05, QB 2.19, RB 1.02 fF); the `cw*` capacitors stand for the
wires between stages in the drawn ring: the extracted str_ring's P nets carry 7.2-9.0 fF and its
QB nets 5.7-6.4 fF, which less the two stages' own wiring leaves 2.4-4.1 fF (mean 3.1) on P and
2.5-3.2 fF (mean 2.9) on QB (sums of the extracted capacitors on each net, bd94278).

Sources: 100 mV/ps edges (80 ps) through 50 ohm.

## Sweeps
- Fast chain: 13 cycles of 4 ns, forward edges at 1 ns and 3 ns of each cycle, the reverse edge moved by
  -700 -480 -320 -230 -170 -120 -80 -40 0 60 150 300 500 ps against the forward one (half-separation u
  from +350 to -250 ps).
- Slow chain: 13 cycles of 8 ns, forward edges at 3.5 ns and 7.5 ns of each cycle, the reverse edge moved
  by -2400 -1800 -1400 -1100 -900 -750 -600 -450 -300 -150 0 250 750 ps (u from +1200 to -375 ps): the
  slow reverse path puts smean at 120-420 ps over the corners.

The deck writes `stage_fast.dat` with the columns `time vdd f r q qdd` and `stage_slow.dat` with
`time vdd f r q` (linearised, 5 ps). `qdd` is the charge drawn through `vxd` of the fast chain,
integrated by ngspice on its own time steps before linearising.

## Measurement
All times are 50% crossings against half of the `vdd` column at the same instant.

- Events: each crossing of `q`. A rising `q` takes tF = the last rising `f` and tR = the last falling
  `r` before it, a falling `q` the last falling `f` and the last rising `r`; both must lie after the
  previous crossing of `q`, else `q` moved without its inputs (an error).
  u = (tF - tR)/2, y = tq - (tF + tR)/2.
- Fit: for rising and for falling `q` apart, least squares of y = Dmean + sqrt(Dch^2 + (u - smean)^2),
  from the best point of a grid in (smean, Dch) with Dmean profiled out, refined by
  Levenberg-Marquardt in all three.
- A chain's figures: Dmean, smean and Dch are the means of its rising and falling fits;
  Dff = Dmean - smean, Drr = Dmean + smean.
- Slope: S = 1/2 + x/(2 sqrt(Dch^2 + x^2)) with x = T (NB - NT)/(4 L) - smean, where T solves the
  period equation T/4 = Dmean + sqrt(Dch^2 + x^2) (L = 13; NT = 6 for the fast chain, 4 for the slow
  chain; closed form of the quadratic in T/4 - Dmean).

| figure | meaning |
|---|---|
| `dff_ps`, `drr_fast_ps`, `charlie_ps`, `dmean_ps` | Dff, Drr, Dch, Dmean of the fast chain |
| `drr_slow_ps`, `charlie_slow_ps`, `dff_slow_ps` | Drr, Dch, Dff of the slow chain |
| `charlie_ratio` | Dch/Dmean, fast chain |
| `drr_dff_fast`, `drr_dff_slow` | Drr/Dff of each chain (plan: near 7/6 and 9/4, aimed above) |
| `risefall_ps` | stage rise/fall difference: Dmean(rising q) - Dmean(falling q), fast chain |
| `risefall_rev_fast_ps`, `risefall_rev_slow_ps` | reverse path rise/fall difference of each chain: Drr(rising q) - Drr(falling q), with Drr(dir) = Dmean(dir) + smean(dir) |
| `slope_fast`, `slope_slow` | Charlie slope S of each range (rows: 0.1-0.6) |
| `period_fast_eq_ps`, `period_slow_eq_ps` | T of each range from the period equation |
| `fit_rms_ps` | the largest rms residual of the four fits |
| `risefall_slow_ps` | the stage's rise/fall difference in the slow chain: Dmean(rising q) - Dmean(falling q) |
| `hilo_pred_fast_ps`, `hilo_pred_slow_ps` | the high/low alternation of each ring phase that the range's fit predicts, hi - lo = -2 (rf + 0.2 rf_rev) / (1 - S) (below) |
| `parity_duty_pred_fast_pct`, `parity_duty_pred_slow_pct` | the ring's parity duty that it gives, 50 + 650 (hi - lo) / T %, with T the range's `period_*_eq_ps` |
| `energy_pj` | energy that `xd` draws from its supply for one rise and one fall of Q, fast chain (below) |
| `ring_power_uw` | 13 `energy_pj` / `period_fast_eq_ps`: the ring's own power in the fast range from the fit |

Fewer than 9 events of a polarity in a chain is an error, and so is a fit whose u does not reach
below smean - 2 Dch and above smean + 2 Dch (the curve is then not decided by the data). A fit with
an rms residual above 5 ps is printed, with a warning on stderr naming the chain and polarity.

## Energy
The charge `qdd` is taken between quiet points of `xd`: the midpoint between each falling `q` and
the next rising `q` (xd has finished its fall and its reverse path, and waits for its next
inputs). From the first such point (the first cycle, which starts from the operating point, is left
out) to the last, the window holds a whole number n of q cycles, each with one rise and one fall
of `q` (checked); `energy_pj` = VDD (qdd(end) - qdd(start)) / n. With the deck's 13 cycles n is 11;
fewer than 6 is an error, and so is a window that draws no charge. The energy holds `xd`'s own
nodes (N, X, QB, Q, CLRB and the keeper), its short-circuit current, its leakage over the window
and the loads that its Q and QB charge: the next stage's F, a flop's D input, the previous stage's
RB and the wires. The gates of its own F and RB are charged by `xa` and `xb`, as each stage's are
by its neighbours in the ring, so 13 times the energy is the ring's own energy a period: neither
the RANGE latch, decode and SLOW buffer nor the sampler, XOR tree and buffer. The inputs come two
nanoseconds apart at the swept separations, not at the ring's cadence, so the short-circuit part
is that of the sweep.

## Predicted ring parity duty
Both presets hold an even token count in 13 stages, so the ring's 26 events a period alternate
rising and falling phase edges on the T/26 grid, and the parity of the 13 phases changes at every
event: it is 1 in the 13 slots that follow a rising edge (doc/notes/duty_sign.md). A phase that
is high for hi and low for lo (hi + lo = T) moves each rising edge against the falling ones by
(hi - lo)/2, which widens each 1-slot by (hi - lo)/2 and narrows each 0-slot by as much, so the
parity is 1 for T/2 + 13 (hi - lo)/2 a period: duty = 50 + 650 (hi - lo)/T % (the sign of
doc/notes/duty_sign.md: a longer high time raises the duty).

hi - lo comes from the rise/fall terms of the period equation: each polarity fires with its own fit
(Dmean and smean of the rising and of the falling q). Let every rising event lie d_r and every
falling one d_f from the evenly spaced grid. A rising Q follows a rising F and a falling R (Q of
the next stage, through its reverse path), a falling Q the opposite; linearised at the operating
point, where dt/dtF = S and dt/dtR = 1 - S,

    d_r = S d_r + (1 - S) d_f + D/2,    d_f = S d_f + (1 - S) d_r - D/2,

with D the delay of a rising Q less a falling Q's at that point, D = rf - (2S - 1)(rf_rev - rf).
So d_r - d_f = D / (2 (1 - S)), and hi - lo = 2 (d_f - d_r) = -D / (1 - S): a rising Q later than
a falling one (rf > 0) shortens the high time, with the gain 1/(1 - S) of the Charlie slope.
The figure takes the architecture's form (Stage drift, design review DR20),

    hi - lo = -2 (rf + 0.2 rf_rev) / (1 - S),

which has that sign and gain but about twice the weight: the linearised D/(1 - S) is
(2S rf + (1 - 2S) rf_rev)/(1 - S). The drawn ring alternated about twice as much as the
linearised equation: over attempts 4 to 6 of doc/attempts/lock_slow.md (ring and stage benches,
extracted ring and stage, ss_cold) the slow alternation followed 3.9 (-rf - 0.2 rf_rev), and
attempt 5 (rf -72.4 ps, rf_rev -69.5 ps, slope_slow 0.449) ran at hi - lo = +340 ps, against
+313 ps from the form above and +131 ps from the linearised one. The form is the one that has
matched the ring; `hilo_pred_*_ps` prints it so that it can be set beside the ring bench's
`high_*_ps - low_*_ps` at each corner. It is first order: outside 0-100% the alternation exceeds
T/13, the events change order and the ring's duty sits near 0 or 100%; the figure is printed as
computed, so that it shows how far a sizing is from the target of 50 +- 8 points.

Tests: `measure/tests/stage.test` (synthetic chains built from the equation; the expected slopes come
from a fixed-point iteration of the period equation, independent of the script's closed form; the
energy from charge steps of known size at each q edge, with and without a leakage current; the
predicted duty's sign for rf of either sign).

## How far the predicted duty holds (run G, extracted)

Fast range: 51.8% predicted against 43.4% on the ring at tt, 50.0 / 41.8% at ss_cold, 62.5 /
51.9% at ss_hot, 32.7 / 31.9% at ff_cold: within about 10 points, and it ranks sizings. Slow
range: 16.7 / 30.0% (tt), 25.0 / 44.8% (ss_cold), 1.2 / 38.0% (ss_hot), 13.9 / 16.7% (ff_cold),
and across sizings it did not even move the same way as the ring (doc/notes/c_stage_rev3_sizing.md):
judge the slow range on ring runs.
