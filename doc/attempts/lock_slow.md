# lock_slow: attempts

Row: ring.lock_slow_ns <= 30 in each of 20 fixed-seed mismatch samples at ss_cold and ss_hot.
Runs: `signoff sim signoff/entropy.toml ring --corner ss_hot --samples 20` (schematic, estimated
wire loads, RANGE pins flipped 10 ns after release). ss_cold was not run under mismatch.

## Attempt 1: the first cut (no SLOW)
The slow range clustered: 68.5-70.0 ns (the end of the run) in all 40 samples (README, first whole
run).

## Attempt 2: revision 2, capacitors 1.6 x 1.6 on X and 0.9 x 0.9 on QB, MNO 1.25, inverter pfets L 0.21
19 of 20 samples lock at 0 ns; sample 3 reaches 69.2 ns (never within 10% of the mean). Over the
20 samples spread_slow is 3.1-11.6% and the slow high time is 1259-1349 ps against a low time of
1430-1598 ps: the ring runs evenly spaced, but its high/low alternation (about -180 ps at ss_hot,
doc/attempts/parity_duty.md) plus mismatch puts sample 3's intervals just beyond 10% of their mean.

## Attempt 3: capacitors 1.72 x 1.72 on X and 0.97 x 0.97 on QB (the design as committed)
A lower slow slope (0.40 instead of 0.45 at ss_hot, stage bench) and a longer period lower the
gain 2/(1 - S) of the alternation: spread_slow over the 20 samples 1.7-10.04%, parity duty
12.7-32.1%. Sample 3 still reaches 69.1 ns (its spread 10.04%): 1 sample of 20 misses the row.
Best figure: 19 of 20 samples at 0 ns, the worst 69.1 ns.

The cure is the one for the parity duty rows: a stage whose rise/fall does not drift with
temperature (doc/notes/c_stage_slow.md, section 4).

## On the drawn ring (extracted, capacitance only)

From here `signoff/entropy.toml` simulates the drawn c_stage and str_ring (their layout keys), and
the ring bench runs to release + 90 ns. Runs: `signoff sim signoff/entropy.toml ring --corner C
--samples 20`; "n of 20" counts samples whose lock figure exceeds 30 ns.

| attempt | c_stage sizes | slope slow (stage bench) ss_cold / ss_hot | lock_slow ss_cold | lock_slow ss_hot | lock_fast ss_cold |
|---|---|---|---|---|---|
| 4: the dense stage as drawn at db2ab5c | QB inverter L 0.21 / 0.3, capacitors 1.72 / 0.97 um | 0.366 / - | 0 of 20 (worst 5.0 ns) | 0 of 20 (worst 7.0 ns) | **4 of 20** (40.9-87.0 ns) |
| 5: bd94278 (the design as committed) | L 0.18 / 0.25, capacitors 1.88 / 1.06 | 0.449 / 0.553 | **5 of 20** (samples 2, 3, 5, 17, 18: 86.4-89.0 ns) | see the whole run | 0 of 20 (worst 9.0 ns) |
| 6: larger capacitors | L 0.18 / 0.25, capacitors 2.0 / 1.13 | 0.380 / 0.509 | **3 of the first 15** (samples 3, 12, 13: 86.0-88.2 ns; run stopped there) | not run | 0 of 15 (worst 6.3 ns) |

Attempt 4 is the failure of doc/notes/drawn_reverse_path.md: the fast range at the foot of its
curve (slope_fast 0.080 at ss_cold). Attempt 5 centres the fast range (slope_fast 0.160-0.336)
and every fast sample locks, but the slow range's high/low alternation at ss_cold doubles: high
2,149 ps against low 1,809 ps (nominal spread_slow 8.60%, against 4.28% in attempt 4), since the
stage's rise/fall at ss_cold grows from -55.6 to -72.4 ps and the slowed reverse path's from
+64.6 to -69.5 ps (stage bench). Attempt 6 lowers the slow slope to cut the alternation's gain
2/(1 - S), but its larger QB capacitor moves the reverse path's rise/fall further (-98.0 ps at
ss_cold) and the nominal spread_slow rises to 9.01%.

Two further sizings, stage bench only (extracted c_stage, not run in the ring): the QB inverter at
its old lengths and 1.17 times as wide with a capacitor 1.17 times the area (1.0 / 0.49 um wide,
capacitors 1.72 / 1.05 um) gave slope_fast 0.103 at ss_cold (the junction on QB takes back the
drive); lengths 0.21 / 0.21 with the old capacitors put the reverse path's rise/fall at +116 ps
(ss_cold) and +196 ps (ss_hot), slope_fast 0.108 at ss_cold. Over attempts 4 to 6 the slow
alternation follows about 3.9 (-rf_stage - 0.2 rf_reverse) at ss_cold, and a shift that shortens it
at ss_cold lengthens it at ss_hot, where it has the other sign (-276 ps in attempt 5): the cure is
still a stage whose forward rise/fall does not drift with temperature (doc/notes/c_stage_slow.md,
section 4). Best figure on the drawn ring, with the fast range locked: attempt 5.

## Revision 3: met

The cause found above (the stage's rise/fall drifting with temperature, through the 3-high stacks)
was removed by the revision-3 topology (2-high stacks, low-Vt pfets, force devices on N;
doc/notes/c_stage_rev3_sizing.md). In the whole CI run named in the README (ring bench, extracted
ring, 20 mismatch samples at ss_cold and at ss_hot), all 40 samples lock: the longest is 19.3 ns
(ss_hot sample 12) against 30 ns; nominal lock 3.8 ns (tt), 4.8 ns (ss_cold), 6.0 ns (ss_hot),
0 (ff_cold); slow spread at most 5.7% over the 40 samples.
