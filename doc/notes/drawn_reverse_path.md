# The drawn reverse path: the fast range leaves the top of its curve

**Failure.** With c_stage and str_ring given their layout keys in `signoff/entropy.toml` (the
dense stage of layout/stagecell.tcl, sizes of db2ab5c), the stage bench on the extracted c_stage
gave a fast-range slope of 0.080 at ss_cold, 0.115 at tt and 0.171 at ff_cold (`signoff sim
signoff/entropy.toml stage --corner C`; the schematic of the same sizes: 0.157, 0.252 and 0.387),
so stage_slope_fast missed its 0.1 at ss_cold. The ring itself followed: under mismatch at ss_cold
(`signoff sim signoff/entropy.toml ring --corner ss_cold --samples 20`, extracted ring) 4 of 20
samples never settled within 10% of their mean (lock_fast 40.9, 65.6, 79.3 and 87.0 ns against
30 ns; their spread 10.2-12.8%), while the nominal ring took 19.2 ns. At ss_hot all 20 samples
locked at 0 ns in both ranges, and the slow range locked within 5.0 ns (ss_cold) and 7.0 ns
(ss_hot) in every sample.

**Cause.** The drawn wire from QB to the next stage's RB carries 5.7-6.3 fF in the ring (QB's own
wiring inside the stage 2.19 fF), against the 1.5 fF that the schematic's estimate gave it; N
and P carry more wiring too, but the reverse path gained more than the forward one: Drr/Dff
rose from 1.25 to 1.30-1.34 (tt 445.7 / 333.6 ps), a bubble-limited ring near the foot of its
Charlie curve in the fast range, where spacing errors die slowly and mismatch holds them above
10%.

**Fix.** QB's inverter (MP2, MN2) carries the drawn wire: its lengths go from 0.21 / 0.3 um to
0.18 / 0.25 um, which takes Drr/Dff back to 1.22-1.26. That also shortens the slow range's reverse
delay (its slope rose to 0.62 at ss_hot, past 0.6), so the X and QB capacitors grow from 1.72 and
0.97 um squares to 1.88 and 1.06 um. Stage bench, extracted c_stage (bd94278): slope_fast 0.160
(ss_cold), 0.226 (tt), 0.232 (ss_hot), 0.336 (ff_cold); slope_slow 0.449, 0.338, 0.553, 0.286.
Steps tried on the way (same bench): inverter lengths 0.15 / 0.21 gave slope_fast 0.386-0.425
and slope_slow 0.61-0.80; 0.18 / 0.25 with the old capacitors gave slope_slow 0.624 at ss_hot.
The ring at tt (`signoff sim signoff/str_ring.toml ring --corner tt`, extracted): 604.7 MHz,
spread_fast 2.17%, spread_slow 3.46%. The drawn c_stage grows from 140.1 to 144.5 um2, the ring
from 2,650 to 2,699 um2.

The stage, model and sampler benches loaded the stage with the schematic's wire estimates (3 fF
on P, 1.5 fF on QB) beside the extracted stage; the drawn ring's stage-to-stage wires, less the
two stages' own wiring, are 2.4-4.1 fF (mean 3.1) on P and 2.5-3.2 fF (mean 2.9) on QB, so the
benches now carry 3 fF and 2.9 fF (doc/benches/stage.md).
