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

## Attempt 5: dense stage without routing bands (de60529 and later)
c_stage as two diffusion strings (`layout/stagecell.tcl`): 15.95 x 8.53 um (c_stage.area_um2 =
140.1, was 272.6); stage-to-stage wires 16.9-18.2 um, channel 2.4 um; `str_ctrl` (16.53 x 9.87
um, still a row cell) at the top row's left end, 1.3 um apart from stage 12. str_ring 124.9 x
21.2 um, 2,649.9 um2 (`signoff run -j 2 signoff/str_ring.toml --only drc,lvs,pex`). Not met by
150 um2.

## Still to try
- `str_ctrl` drawn as diffusion strings too, as tall as the stage: it would abut stage 12 (the
  1.3 um gap and the 1.3 um it stands above the row go), and at about half its width it would no
  longer overhang the bottom row's left end by about 8 um; both together are more than the
  150 um2 missing.
- MNK (L = 3 um) sits alone at the n string's end with an empty p string above it; a p device
  over it (the CLR inverter's MPI, say) shortens the stage by about 0.6 um.
