
## Failure 3: sized on the schematic, the drawn stage ran at 405 MHz

The sizes above (T 1,768 ps at tt on the schematic stage bench) were drawn and the ring ran at
405.5 MHz at tt (ring bench, extracted ring, `signoff sim signoff/entropy.toml ring --corner tt
--samples 0`), with the extracted stage bench at T 2,471 ps: the drawing added 26% to Dff (376 to
476 ps) and more to Drr. At that speed ss_hot would fall below the 300 MHz row. Cause: the stage
was narrowed until the schematic sat at 550 MHz, where the layout's own capacitance (drains, N's
and Q's straps, the drawn wires) is a larger share than in the provisional sizes; the sizing had
to be done on the extracted stage, as DR22 says for the slope. Fix: the widths scaled by about 1.5-1.6
(MPF held at 3 um, the drawing's largest), reverse nfets at L 0.55 in place of 0.7, slow
capacitors re-sized to hold the slow slope under 0.6 at ss_cold, and the output nfet trimmed for
the rise/fall, all judged on the extracted stage (`signoff sim signoff/entropy.toml stage --corner
C`): its period equation had matched the extracted ring within 0.2% (2,471 against 2,466 ps).
The ring's figures for these sizes are in the README (whole run).

## Failure 4: the slow capacitors' split against the slow slope

On the extracted ring the split of the slow capacitors between X and QB sets the slow range's
high/low alternation (ring bench, extracted, `--samples 0`; slow spread at tt / ss_cold): 2.0 on X
and 1.3 on QB (um square) gave 7.5% / 10.1% with a sample-free ss_cold that never locked; 1.8 and
1.6 gave 3.9% / 6.6%; 1.4 and 2.0 gave 1.2% / 1.7%. But with 1.4 and 2.0 behind minimum
transmission gates the stage bench's slow slope rose to 0.69 at ss_cold and 0.66 at ss_hot, above
the row's 0.6: part of QB's capacitor hid behind its switch's resistance. Switches of 0.84 um
brought the slow slope to 0.24-0.31 over the corners (stage bench, extracted) with slow spread
3.4% / 1.1%; the slow range's parity duty moved from 45% to 30% at tt on the way
(doc/attempts/parity_duty.md). The stage bench's slow sweep also had to reach +750 ps (was +500)
for its fit to span the slow Charlie region at the ss corners (u down to -43 ps against the
-51 ps it needed).

## What the stage bench predicts and what it does not

The fast range's predicted parity duty lands within about 4 points of the ring at the
corners run (tt: 43.7% predicted, 39.5% measured, before the last trims); the slow range's
prediction does not follow the ring (tt: 27.8% predicted, 77.3% measured with the 1.8/1.6
capacitors), so the slow range was judged on ring runs alone.
