# ring_area (stretch): attempts

Row: str_ring.area_um2 <= 2,500 (printed only). Figures from `make layout` and `signoff run
signoff/str_ring.toml --only drc,lvs,pex` (extracted layout) on branch `layout`.

## Attempt 1: first-cut stage, wires in a channel (594046f)
16-device stage of 12.53 x 11.53 um (148 um2); stage-to-stage wires through a channel of three
track levels. str_ring 2,448 um2 (94.2 x 26.0 um): met, with that stage.

## Attempt 2: in-row wires over the rows, folded p devices, split columns (811d977)
Stage 15.41 x 10.33 um; channel of one track level. str_ring 2,622 um2 (118.8 x 22.1 um): the
split columns and the half-stage shift of the top row widen the ring more than the channel saves.

## Attempt 3: revision-2 stage (9d7ea12, 7b97a7d)
28 devices in 14 columns: 25.51 x 11.75 um (306 um2) at 9d7ea12; four MOS capacitors and the
3 um keeper take about 8 um of the width. str_ring 5,021.5 um2 (195.3 x 25.7 um); with the sizes
of 2d244cd on branch `stage` (7b97a7d) 5,002.3 um2 (194.6 x 25.7 um). Not met.

## Attempt 4: denser column order, columns at diffusion spacing (1a2d06d and later)
Columns 0.27 um apart instead of 0.34, no bare pin column: c_stage 24.69 x 10.79 um (273 um2);
str_ring 4,711.9 um2 (1a2d06d), then 4,575.9 um2 with the bottom row's global lines moved to
its channel side (the channel 3.0 to 2.2 um). Not met.

## Still to try
Shared diffusion along the series stacks and between the transmission gates and their capacitors,
MOS capacitors drawn as wide multi-finger devices under the tracks of the middle band, and the
decode cell below the ring's half-stage overhang instead of in the top row.
