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
  by -2400 -1800 -1400 -1100 -900 -750 -600 -450 -300 -150 0 200 500 ps (u from +1200 to -250 ps): the
  slow reverse path puts smean at 120-420 ps over the corners.

The deck writes `stage_fast.dat` and `stage_slow.dat`, each with the columns `time vdd f r q`
(linearised, 5 ps).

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

Fewer than 9 events of a polarity in a chain is an error, and so is a fit whose u does not reach
below smean - 2 Dch and above smean + 2 Dch (the curve is then not decided by the data). A fit with
an rms residual above 5 ps is printed, with a warning on stderr naming the chain and polarity.

Tests: `measure/tests/stage.test` (synthetic chains built from the equation; the expected slopes come
from a fixed-point iteration of the period equation, independent of the script's closed form).
