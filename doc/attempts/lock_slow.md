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

## The margin on the schematic (rows lock_slow_margin, lock_fast_margin)

The lock rows run on the schematic ring in the lock bench (doc/benches/lock.md); its 20 samples
at each slow corner lock, but the slow range's high - low has a sigma of 2.46% (ss_cold) and 1.97%
(ss_hot) of the period against the margin rows' 1.67% (doc/notes/lock_margin.md, which also gives
the sensitivity of each device). The attempts below were judged first by the same one-off
sensitivity sum (schematic, nominal ss_cold, the eight devices of largest share run again and the
rest taken from the committed stage's sum: "sigma" below is that sum over the period, 2.31% slow
and 1.46% fast for the committed stage), by nominal ring runs (offset = high - low over the period),
and by the stage bench; none was run through the lock bench's 20 samples, and the circuit is
unchanged. Stage bench figures of the committed stage for comparison: schematic at tt energy 0.233
pJ, ring power 2,127 uW, slope_fast 0.323; extracted (`signoff sim signoff/entropy.toml stage`)
slope_slow 0.24-0.31, slope_fast 0.23-0.31, energy 0.284 pJ at tt, predicted fast parity duty
32.7-62.5%.

| attempt | change (W / L um) | sigma slow / fast | other figures | why not kept |
|---|---|---|---|---|
| 7 | larger area at the drive of the old size at ss_cold: MNO 0.90/0.30, MNR 1.39/0.30, MTN2 1.21/0.30, MP2 0.98/0.50 | 1.91% / 1.04% | fast ring 13% slower (1,880 against 1,663 ps at ss_cold), slow 7.5%; each change alone costs 0.6-5% of the fast period | freq_fast at ss_hot would fall from 350 to about 310 MHz; MP2's share barely moved (at L 0.5 its drive is more threshold-sensitive) |
| 8 | QB driven harder: MP2 1.34, MN2 1.55 (lengths kept), X's capacitor 1.2 x 1.2, QB's 2.0 x 2.5 | 1.33% / 1.43% | slow offset +3.2% ss_cold, -1.8% ss_hot; stage bench at tt (schematic) energy 0.256 pJ (+9.8%), ring power 2,326 uW (+9.4%); with MNO 0.90/0.30 too, fast 0.89% at +13.5% energy | about 3.04 mW on the drawn ring's 2.85 (the ring about 2.0 of it): power_fast missed |
| 9 | as 8 at 1.5 times (MP2 1.0, MN2 1.15), X's capacitor 1.3 x 1.3, QB's 2.3 x 2.0; the keeper nfet at L 2 (3 before: 3.5 fF less on Q); MPO 1.15; MNO 0.84/0.30 | 1.51% / 0.95% | drawn (DRC and LVS clean, extracted stage bench): energy 0.293 pJ at tt, fast period 1% shorter, ring power +4% (about 2.93 mW); slope_slow 0.43-0.56, slope_fast 0.35-0.47; rise/fall -13.5 (ff_cold) to +2.3 ps (ss_cold), predicted fast parity duty 44.5-78.8%, 66.7% at tt | the fast parity duty at tt (43.4% on the ring now, inside its row) would leave its row; power margin 2% |
| 10 | as 9 with the output inverter re-centred: (a) MPO 1.15, MNO 0.61/0.15, keeper as committed; (b) 9 with MPO 1.11 and QB's capacitor 2.8 x 2.0 | (a) 1.54% / 1.45%, (b) 1.55% / 0.95% | drawn: (a) slope_slow 0.639 at ss_cold, ring power +5.9%; (b) slope_slow still 0.557 at ss_cold (QB's capacitor behind its 0.84 um switch), rise/fall +17.4 ps at ss_cold, predicted fast parity duty 25.8% there | (a) stage_slope_slow's 0.6 missed; (b) the parity duty at ss_cold |

Also run on the schematic, as 8 and 9 with the keeper nfet alone shortened: L 1.5 and L 1.0 put
slope_fast at 0.17 and 0.13 at tt (0.32 committed); L 2 at 0.16 at ss_cold: the keeper pays for the
wider inverter's energy, but the faster core lowers the fast slope toward the row's 0.1 (DR22).

Best figure: the committed stage, sigma 2.46% (ss_cold) and 1.97% (ss_hot) slow, 2.29% and 1.92%
fast, on the lock bench's 20 samples (run M). What the mend needs: the wider X -> QB inverter of attempt 8
or 9, power found elsewhere in the ring, QB's capacitor seen through a wider switch so that the
slow slope stays under 0.6, and the output inverter re-centred on the extracted stage at all four
corners.
