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
