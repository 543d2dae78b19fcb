# CI time on the machine of run K

**Failure.** The whole CI run at 14640fd (run K) took 7,875 s on 8 cores, over the 90-minute
budget (DR21) and over CI's 120-minute limit; the CI run of the same work was stopped at 7,200 s.

**Where the time goes (run K).** ngspice CPU-s: ring bench 17,972 in 44 runs (408 a run), top
11,730 and top_slow 10,495 in 4 runs each (2,372-3,573 a run), model bench about 1,700-1,900 of
steps a corner, 8 corners with the fault's reruns, ripple 1,212; the rest (stage, sampler,
preset, health, flow, the str_ring configuration, the measurement tests) a few thousand. About
59,600 CPU-s on 8 cores for 7,875 s: the cores were about 95% busy, so CI is bound by CPU, and a
run takes about 25% more CPU when eight run side by side than alone (top at tt: 2,820 CPU-s in run
K, 2,227 CPU-s in `make run` on an otherwise idle machine).

**Order.** signoff starts the benches in the order of the rows that name them, the locked rows
first: the ring's 44 runs (about 37 minutes of all 8 cores), then top and model, health, flow and
ripple, and only then top_slow, whose first row is the project's. In run K top_slow started 62-64
minutes in and its ff_cold run ended at 112; the fault phase (the model bench at four corners)
took 18 minutes more. A list-scheduling model of these runs (8 slots, processes sharing 8 cores)
gives 117 minutes for run K's spec phase against 113 measured.

**Steps and tolerances (DR21).** Each change compared with run K's figures of the same decks and
cells (ngspice run directly on run K's decks, with signoff's start-up file):

| deck | change | ff_cold: d(hi - lo) fast / slow, d spread fast / slow | ss_cold sample 3 | ss_hot sample 12 | tt | CPU a run |
|---|---|---|---|---|---|---|
| ring | TMAX 10 -> 20 ps | -0.17 / -0.60 ps, +0.008 / +0.137 | -0.18 / -0.20 ps, +0.015 / +0.210 (slow period -7.6 ps) | -0.23 / -0.19 ps, +0.011 / +0.003 | -0.24 / -0.38 ps, +0.022 / +0.017 | -45% |
| ring | TMAX 10 -> 15 ps | -0.07 / -0.24 ps, -0.015 / +0.122 | -0.07 / -0.08 ps, +0.005 / +0.206 | | -0.11 / -0.18 ps, +0.008 / +0.007 | -30% |
| ring | TMAX 10 -> 40 ps | -1.41 / -2.35 ps, +0.715 / +0.332 | -1.01 / -1.09 ps, +0.118 / +0.239 | -1.19 / -1.10 ps | -1.16 / -1.91 ps | -55% |
| ring | TMAX 10 -> 7 ps | | +0.03 / +0.04 ps, -0.002 / -0.001 | | | 42% more time points |
| ring | TMAX 20 ps with trtol 1, or with reltol 1e-4; TMAX 30 ps with trtol 1 | | as TMAX 20 ps (slow spread +0.21, slow period -7.6 ps) | | | -33 to -41% |
| top (60 ns) | abstol 1e-10, reltol 2e-3, vntol 1e-5, method gear, bypass | | | | NR iterations within 2% (13,000-13,600 for 3,080 time points) | none |
| top | TMAX 20 -> 30 ps | slow range: hi - lo -1.08 ps, OUT 20.5% (25%); CPU +23% | | | hi - lo -0.51 ps (fast), -0.86 ps (slow); power -0.7%, OUT 58.5% (58%) | -35% at tt |
| top | TMAX 20 -> 50 ps | OUT 90% (51.5%), ring -0.8%, power -2.6%; CPU +19% | | | hi - lo -2.15 / -3.62 ps, power -1.0% | -51% at tt |

The ring deck converges at 10 ps (7 ps gives the same figures) and no larger step keeps the
slow-range spread of ss_cold sample 3 within 0.1 point: at 15 and 20 ps that ring settles into a
period 7.6 ps shorter. Tolerances do not move the cost: ngspice takes about 4.3 Newton iterations
a time point whatever they are, and 80% of its time is device evaluation. The top deck's step
saves CPU at tt only (the ss corners were not run); at ff_cold, where the edges are fastest, a
longer step costs more iterations and moves hi - lo by more than 1 ps, and at 50 ps the flops'
capture itself goes wrong (OUT 90%). The top decks keep their 20 ps.

**What was changed.** Nothing that moves a ps-level figure: the model bench runs its sampler deck
in a third process and its ring deck to 95 ns (the ring bench's length), and the one-stage fault is
aimed at model_fast_tt, so that the fault phase reruns one model run instead of four. The sampler
bench gained the held-level runs (doc/notes/out_duty_sampling.md), about 35% more of its own time.

**Run L** (the whole CI run at 6ef44f3, `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone,
the same machine, 8 cores): 6,639 s wall, exit 0, inside CI's 120 minutes by 9 minutes. Spec
phase 6,263 s (run K 6,761), faults 370 s (run K 1,104: the model fault is one run at tt now).
ngspice CPU-s (`make cputime`): ring 16,725 in 44 runs, top 10,480, top_slow 9,641, ripple 1,047,
str_ring.toml's ring 601; the model bench 732-839 s wall a corner on three processes. top_slow
started 56-59 minutes into the spec phase (run K: 62-64) and its ff_cold run ended it.

**What is left.** On this machine the order above sets the spec phase near 105 minutes: the ring's
37 minutes, then about 18 minutes of top, model and ripple runs before top_slow can start, then
top_slow at ff_cold, 45-50 minutes, the longest run of all. The step changes that DR21 allows do
not shorten that run. Reaching 90 minutes here needs either the ring's mismatch runs at a longer
step (about 7,300 CPU-s, but outside DR21's 0.1 point on a sample's slow spread, although no row
judges a sample's spread; the scheduling model above gives a spec phase of 97 minutes with the
sample runs at 20 ps against 116 without, with run K's CPU a run; it gave 117 minutes for run K's measured 113, and 116 for run L's measured 104), or the slow range's whole-circuit runs started with the top bench's,
which signoff's order does not allow for a project row, or a machine about 1.3 times faster.

**The lock's order and the lock bench (run M).** The locked limits now stand longest bench first
(top_slow, top, model, ring, lock, then the logic) and hold the lock rows in a bench of their own:
the ring bench's deck at TMAX 20 ps on the schematic ring, at the 2 x 20 mismatch samples
(doc/benches/lock.md); the ring bench runs its four corners only. DR23's comparison: the 40
samples' deck at 10 ps against 20 ps (the lock bench's own deck, run directly with its seed line,
one-off): every verdict kept, lock times within 1.2 ps, spreads within 0.05 point (0.046 fast and
0.015 slow at ss_cold, 0.021 and 0.014 at ss_hot), the slow range's high - low within 0.53 ps.
Run M (the whole CI run at be5f739, `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone, 8
cores): 3,905 s wall, exit 0; spec phase 3,617 s, faults 283 s. ngspice CPU-s (`make cputime`):
top 8,363 and top_slow 7,719 in 4 runs each (at most 2,505, top at ff_cold), lock 5,634 in 40
runs (141 a run, at most 174), ring 1,386 in 4 (347 a run), ripple 521, str_ring.toml's ring 487
in 4; the model bench 465-564 s wall a corner on three processes; stage 75-84 s, sampler 88-92 s,
preset 119 s wall a run (folder to last log). The eight top runs start first and hold the cores
for about 40 minutes while the rest packs in behind them. The same top and top_slow decks took 16,082
CPU-s here against run L's 20,121, so part of the gain is the machine's (or its load); the rest is
the ring bench's 40 sample runs at 10 ps (16,725 CPU-s in run L with its 4 corners) replaced by the
lock bench's 40 at 20 ps on the schematic (5,634) and the order.
