
## Failure 3: sized on the schematic, the drawn stage ran at 405 MHz

The sizes above (T 1,768 ps at tt on the schematic stage bench) were drawn and the ring ran at
405.5 MHz at tt (ring bench, extracted ring, `signoff sim signoff/entropy.toml ring --corner tt
--samples 0`), with the extracted stage bench at T 2,471 ps: the drawing added 26% to Dff (376 to
476 ps) and more to Drr. At that speed ss_hot would fall below the 300 MHz row. Cause: the stage
was narrowed until the schematic sat at 550 MHz, where the layout's own capacitance (drains, N's
and Q's straps, the drawn wires) is a larger share than in the provisional sizes; the sizing had
to be done on the extracted stage, as DR22 says for the slope. Fix: every width scaled by 1.6
(MPF held at 3 um, the drawing's largest), reverse nfets at L 0.55 in place of 0.7, slow
capacitors re-sized to hold the slow slope under 0.6 at ss_cold, and the output nfet trimmed for
the rise/fall, all judged on the extracted stage (`signoff sim signoff/entropy.toml stage --corner
C`): its period equation had matched the extracted ring within 0.2% (2,471 against 2,466 ps).
The ring's figures for these sizes are in the README (whole run).
