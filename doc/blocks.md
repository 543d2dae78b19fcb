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

## str_ring (`spice/str_ring.sp`)

Pins `RST RANGE P0..P12 VDD VSS`: 13 `c_stage`, the RANGE latch, the preset decode and the SLOW
buffer. Ports, presets and release timing: doc/notes/str_ring.md.

## sampler (`spice/sampler.sp`)

Pins `CLK P0..P12 Q0..Q12 QB0..QB12 VDD VSS`: a clock buffer and 13 `tg_dff` sampling the ring
phases P0..P12 at the CLK rising edge. Flop i: D = Pi, Q = Qi, QB = QBi (Qi = Pi as sampled at the
last CLK rising edge, QBi its complement).

- Clock: CLK pin -> XB1 -> CLKN -> XB2 -> CKD, and CKD is one net driving the CK input of all 13
  flops. Each flop's CK input is its own local inverter (N 0.42 / P 0.84 um, about 1.6 fF), so CKD
  sees 13 equal gate loads and no transmission gate, and every flop makes its own CKB and CKP
  behind the same net.
- Skew across the 13 flops is then the RC of the CKD spine alone: about 1 ps estimated for 100 um
  of metal 1 (about 0.9 ohm/um, 0.15 fF/um), against the 5 ps limit. The spine is lumped (one
  estimated wire capacitor); a distributed wire was not simulated.
- L = 0.15 um throughout the buffer; junction geometry for nf=1: ad = as = 0.29 W,
  pd = ps = 2 (W + 0.29).

## xor_tree (`spice/xor_tree.sp`)

Pins `Q0..Q12 QB0..QB12 X VDD VSS`: X = Q0 xor Q1 xor ... xor Q12 (true rail), from 12 dual-rail
`tg_xor` in 4 levels (13 = 8 + 4 + 1):

- level 1: six cells pair Q0..Q11;
- level 2: three cells pair the level-1 outputs;
- level 3: one cell closes the 8-input tree (Q0..Q7), one joins Q8..Q11 with Q12;
- level 4: one cell makes X.

Each tg_xor restores both rails with its own inverters, so every net is a full-swing complementary
pair, and each output pair drives exactly one input pair of the next level. In tg_xor, B selects
for Y and A for YB, so all four inputs carry equal loads: the flop on an A pair and the flop on a
B pair see the same load. The complement rail of level 4 (XB) drives a dummy inverter equal to
out_buffer's input stage, so the last level is balanced as well. Wire loads are estimates for a
tree placed beside the 13-flop row (0.1 fF/um on met1/met2), one capacitor per rail, equal on both
rails of a pair. Runs: doc/notes/xor_tree.md.
