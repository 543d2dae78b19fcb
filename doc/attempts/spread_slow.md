# spread_slow (and lock_slow, parity_duty_slow): attempts

Row: ring.spread_slow_pct <= 10 (slow range, 4 tokens, every corner). All runs at tt, schematic,
13-stage ring with estimated wire loads. Best figure so far: 33% (attempt 3, variant B3).

## Attempt 1: the plan's form (QB = core node, RB of stage i = core of stage i+1)
Sizes swept: pull-up stacks 1.0-8 um, pull-down 0.42-3 um, output inverter 0.6/0.42 to 2.0/0.84,
keeper L 0.35-3. Charlie parameter from the stage fit: 0.07-0.15 Dmean; Dff - Drr 0.1-0.8 Dmean.
Ring: fast spread 47-64%, slow spread 70-77%, tokens travelling in pairs in both ranges.

## Attempt 2: a wider Charlie region in the same form
Internal stack capacitance 5-15 fF (Dch fell to 11-19 ps), stronger keepers (no change),
30 fF on each input (Dch 48 ps on Dmean 270 ps, 0.18). None brought the slope of the slow range
below 0.95 by the period equation; the ring was not run with the 30 fF loads, whose power
(about 2.4 mW for the ring alone) exceeds the budget.

## Attempt 3: an inverter in the reverse path (QB after Q), smean > 0
Drr - Dff of about +50 ps (smean +25 ps) puts the fast range at the top of its curve: fast
spread 0.3-4% at all four corners. The slow range: spread 33-46% at tt over six sizings
(B1-B6), 35-52% at ss_cold, ss_hot and ff_cold for B6, the tokens in two pairs. Kept as the
design; the row stays open.

## Still to try
A C-element whose delay depends on separation by design rather than by ramp overlap (for
example a split-stack or input-slope-shaped core), and a slow range that differs from the fast
one by more than its token count (for example a switched load), both against the power budget.

## Attempt 4: a reverse path slowed in the slow range only (revision 2)
SLOW switches MOS capacitors onto the reverse path (c_stage: N -> X -> QB, capacitors on X and
QB through transmission gates; doc/notes/c_stage_slow.md), so that each range sits near the top of
its Charlie curve: Drr/Dff about 1.25-1.29 in the fast range and 2.5-2.9 in the slow range, and the
slow RB edge widens the slow range's Charlie parameter to 27-75 ps. RANGE is held in a latch
(doc/notes/str_ring.md) and the ring bench flips each RANGE pin 10 ns after release.
Ring bench (`signoff sim signoff/entropy.toml ring --corner C --samples 0`, schematic), c_stage as
committed (MNO 1.25 um, reverse inverters L 0.21/0.3, capacitors 1.72 x 1.72 on X and
0.97 x 0.97 on QB): spread_slow 3.36% (tt), 7.98% (ss_cold), 5.82% (ss_hot), 4.86% (ff_cold);
lock_slow 0, 6.14, 0, 0 ns. The row is met at the nominal corners; what remains of the spread is
the alternation of high and low times (doc/attempts/parity_duty.md), which mismatch can push past
10% (lock_slow under mismatch: see the record of the 20-sample run below).
