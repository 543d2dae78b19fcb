# Blocks and levels

Leaf cells are xschem schematics in `cells/`; the levels above them are SPICE subcircuits in
`spice/`. The Makefile netlists the leaf cells into `build/xschem/`.

## trng_top (`spice/trng_top.sp`)

Pins `VDD VSS CLK RST RANGE OUT`. `str_ring` (13 phases P0..P12) -> `sampler` (13 tg_dff, sampling
at the CLK rising edge) -> `xor_tree` (parity X) -> `out_buffer` into the 2 pF load outside the
IP. OUT is the parity of the 13 phases sampled at the last CLK rising edge. It uses
`spice/str_ring.sp`, `spice/sampler.sp`, `spice/xor_tree.sp` and the leaf cells `c_stage`,
`tg_dff`, `tg_xor`, `out_buffer`. The wire from the last tree level to the buffer (about 20 um)
is an estimated 3 fF capacitor. `trng_top` is never a signoff cell: a listed parent would hide
its children's layouts.
