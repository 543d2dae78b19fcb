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
