# The planted preset fault no longer moves period_ratio

**Failure.** `tests/faults/swapped_decode_stage7.patch` (stage 7's decoded preset lines swapped,
so the slow ring loads 6 tokens) was aimed at period_ratio: in the first cut both rings then ran
alike and the ratio fell to about 1. With SLOW, the faulty slow ring keeps its slowed reverse path:
ring bench on a patched copy at tt (schematic) gives period_ratio 2.33 (limit >= 1.2, met),
spread_slow 155% and lock_slow 68 ns (both missed). The fault is caught, but by the spread and
lock rows, not by the row its [[fault]] entry names.

**Cause.** The slow range's period is now set by its reverse delay (Drr/Dff about 2.8), not by its
token count: 6 tokens on the slow reverse path give a period longer than 4 tokens do (design
review DR14's case of a RANGE change, reached here through the presets).

**Fix (not made here).** Either the [[fault]] entry names spread_slow (a row of four runs), or the
planted slip becomes one that period_ratio catches: the SLOW buffer fed from the RANGE pin instead
of the latch (design review DR14). That slip, on a patched copy at tt (schematic), gives
period_ratio 0.61, freq_fast 394 MHz, spread_fast 160%, spread_slow 33%.

## On the revision-3 stage: the fault moves to the preset row

**Failure.** In the whole CI run at 3fe0532 (README, run G) the fault was not counted as caught:
under it the revision-3 slow ring's P12 stops for more than 4.4 ns within the ring bench's run at
three corners, so measure/ring.tcl ends in an error and gives no spread_slow, rather than a
failing value.

**Cause.** With 6 tokens on the slowed reverse path the revision-3 slow ring stalls for long
stretches: a ring that does not run at all is an error of the ring bench, not a spread.

**Fix.** The [[fault]] entry names preset_from_any_state: the preset bench counts the tokens after
release in both of its slow-range rings. On a patched copy with the drawn ring rebuilt (`signoff
sim signoff/entropy.toml preset --corner ss_cold`, committed design of 8d3cd8f plus the patch),
both rings hold 6 tokens and give 2 whole periods of P12 where 4 are needed: preset_errors 4
(limit 0), started_opposite 39.
