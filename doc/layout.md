# Layout of the ring (c_stage, str_ring)

`make layout` runs `layout/str_ring.tcl` in Magic (SKY130, `sky130A.magicrc`) and writes
`build/layout/c_stage.gds`, `str_ctrl.gds` (RANGE latch, SLOW buffer and preset decode),
`str_ring.gds` and `wires.txt` (the length of each stage-to-stage wire). Nothing under `build/`
is committed. `make layout-png` draws `doc/layout.png` from the GDS with KLayout
(`layout/png.py`).

| file | what |
|---|---|
| `layout/str_ring.tcl` | device sizes (W, L), the device table and column order of `str_ctrl`, placement choices; reads the stage connections from `spice/str_ring.sp` and stops if they are not F = P(i-1), RB = QB(i+1), Q = P(i) |
| `layout/stagecell.tcl` | draws `c_stage` as two diffusion strings (its device order, pads and nets) |
| `layout/rowcell.tcl` | draws a row cell (`str_ctrl`) from a device table (the kit's generators `sky130::sky130_fd_pr__nfet_01v8_draw` and `..._pfet_01v8_draw`) |
| `layout/ring_top.tcl` | places the 13 stages and `str_ctrl`, draws the ring's wires, global lines, rails and ports |
| `layout/png.py` | the picture |

Sizes follow `cells/c_stage.sch` (revision 3: 2-high stacks, force devices MPS and MNS on N,
every pfet the low-Vt `pfet_01v8_lvt`) and `spice/str_ring.sp`; they stand in a table at the
top of `layout/str_ring.tcl`, W of a device in fingers being their total as in the schematic. A
size changed in the schematic is changed in that table; LVS catches any difference.

The drawing follows the table for any sizes in the stage's range (W 0.42-3 um a finger, L from
the kit's least to 1 um, the keeper nfet longer, the capacitors up to 2 x 2 um, MPS in one or
two fingers): the columns, the heights of the rows and the cell's width come from the sizes, and
`layout/str_ring.tcl` stops with an error where a size leaves the drawing's rules (MPS in three
fingers, Q's or QB's pin within 0.72 um of F's or RB's, a ring whose wires cannot be brought
within 10% of each other). Twenty-four sets of sizes drawn from those ranges (Python's
`random`, seeds 1 to 24, the keeper nfet's L up to 3 um), all devices at their least and at
their largest, and a one-finger MPS each gave DRC and LVS clean for both cells (`signoff run
signoff/str_ring.toml --only drc,lvs` on a copy of the project per set, with the table and the
schematic resized alike; the copies and the script that made them are not kept). With every
device at its least the stage is 12.2 x 6.38 um and its wires stay 9.3% apart (the in-row
wires cannot be made as short as the crossing ones), within the 10%; the channel search then
ends after five widenings that gain nothing.

## c_stage: two diffusion strings

From bottom to top: the VSS rail (m1, 0.48 um) over a p-tap strip; the n string, its devices'
tops aligned; the middle (2.05 um: the n gates' contacts, two levels of li and m2, the p gates'
contacts); the p string, its devices' bottoms aligned, in the n-well; the VDD rail over an n-tap
strip. 17.495 x 9.065 um with the sizes of revision 3 (158.6 um2 with the n-well, which reaches
0.2 um beyond the top rail). A stage of small devices is drawn at least 6.38 um tall (0.7 um,
the first global line's 0.40 um and seven m4 pitches of 0.66 um): the ring runs its four global
lines and the four tracks of a row's wires over each stage; a narrow n row is lifted so that
two m2 lines (Q's and CLRB's) pass over it, clear of the VSS rail and of the n gates' pads.

The diffusion, gates and contacts are painted by `layout/stagecell.tcl` itself: the kit's
generator draws one device with a contact at each end, and cannot share a diffusion between
devices of different widths or leave a stack's inner nodes without contacts. Magic extracts the
painted gates as the kit's `sky130_fd_pr__nfet_01v8` and, every pfet being painted as Magic's
`pfetlvt`, `sky130_fd_pr__pfet_01v8_lvt`; Magic writes the low-Vt implant (LVTN) over them,
each gate grown by 0.18 um and merged into one area over the p row.

- Each string is a sequence of devices on one diffusion, broken where two neighbours share no
  node. Neighbours of equal width sit 0.29 um apart (a contact between gates), of unequal width
  0.365 um (the narrower gate's end cap 0.075 um from the wider diffusion). The inner nodes of
  the 2-high stacks (pu, pd) carry no contact.
- The p and n gates of a column share its x. Through the middle a column's poly is as wide as
  its widest gate (or a 0.33 um pad), and neighbouring columns keep 0.21 um of poly spacing
  there; MNS's column stands far enough right of MPS's that N's strap clears CLRB's via, RB's
  clear of MNS's pad, and the keeper's 0.86 um right of F's (Q's via on the keeper's pad).
- A contact stands beside the wider of its two devices and spans that device's width, so that
  every device is contacted over its whole width. Rail nodes reach their tap strip on li.
- A node on both strings is joined by an m1 strap straight through the middle, with one step
  as tall as an mcon's cover where its two contacts are not in line (N's straps jog round F's
  pad and CLRB's via). Gate nets cross the middle on li (under the straps); the static nets
  CLRB (over the n row), SLOW and SLOWB keep to their own levels; ports are m3.

Left to right (gate net in brackets): the CLR inverter (CLR), C2's capacitors (C2), the SLOW
inverter (SLOW) | QB's TG, MP2/MN2 (X), C1's capacitors (C1) | X's TG, MP3/MN3 and MPO/MNO (N,
one poly bridge between them, contacted over their shared rail node) | MPS (CLRB; two fingers
VDD|N|VDD, the second over MNS, or one finger left of MNS), MNS (SET, n only), MPR/MNR (RB),
MPF/MNF (F), MPK/MNK (Q, MNK's long gate joined to MPK's by a stub). N is the MPF/MNF strap,
MPS's and MNS's shared strap and the bridge, joined on one m2 line; X the strap between X's TG
and MP3/MN3 and a li run to MP2/MN2's gate; QB the strap between QB's TG and MP2/MN2. CLRB
runs from MPS's pad on li down to the n pads' level and on m2 over the n row to the CLR
inverter; SET from MNS's pad on li to its pin right of the keeper, which sets the cell's width
when the keeper is short.

Pins: F and RB on their gates' contacts, F's m3 reaching 1.0 um below them and RB's 1.1 um above;
QB runs on m2 over the p row to a pin 1.48 um right of RB, Q's pin stands on Q's m2 line (to the
keeper) 1.48 um left of F. SET, CLR and SLOW each have a pin away from the others (at least 0.72
um between any two ports' m3).

`str_ctrl` is a row cell (`layout/rowcell.tcl`): VSS rail, a band of m2 tracks for the n
devices' drains, the n devices, a middle band of gate strips and m2 tracks, the p devices, a
band for the p drains, VDD rail; p and n devices in columns, every contact on m1 to its band
track, a net in more than one band on an m3 strap. It is 16.53 x 9.87 um, taller than the
stage.

## The ring (str_ring)

Two facing rows, all cells in the same orientation (VSS below, VDD above):

- bottom row: stages 0 to 6, left to right, at x = i p (p = 16.635 um, the stage's width);
- top row: stages 12 down to 7, left to right, shifted left by about half a stage (8.32 um)
  against the bottom row, and `str_ctrl` at its left end, 1.3 um apart from stage 12 (n-well
  spacing; the cell is taller than the stage, its VDD rail joined to the row's on m1 in the gap);
- a channel between the rows (3.8 um here) with one m2 and one m4 track at its middle.

Every stage-to-stage wire leaves its pin on m3, runs on one horizontal track and lands on m3:
F(i) from Q(i-1), RB(i) from QB(i+1). In-row wires run on m4 over their row. A stage's Q pin
lies left of its F pin and its QB pin right of its RB pin (1.48 um each), which makes the four
wires that cross between the rows (F7 from Q6 and RB6 from QB7 at the right end, F0 from Q12 and
RB12 from QB0 at the left end) about as long as the in-row ones. In the bottom row consecutive
in-row wires overlap (p + 1.48 um apart, pin to pin), so there the F wires alternate between two
tracks and the RB wires between two others; in the top row, which runs the other way, they are
p - 1.48 um long and end 1.48 um apart, so each kind keeps to one track. F and RB wires leave at
different heights (F's pins 2.1 um below RB's), so each kind's tracks sit beside its own pins.
The half-stage shift makes the four crossing wires equal; each track takes the height (below or
above its pins) that makes its wires as long as them, and the channel widens until every wire
lies within 8% of the others (the script stops if the best it finds exceeds the 10% that the
architecture allows); the lengths go to `build/layout/wires.txt`.

Each phase P(i) = Q(i) leaves on m3 across its row's outer rail (bottom row downwards, top row
upwards), labelled P(i) at the edge: every phase leaves on the same metal, with the same stub
length, toward its flip-flop. The preset lines rstp, rstf, rsts and slow leave `str_ctrl` and
run on m4 over the VDD rail of each row (one line each: the top row's outer side, the bottom
row's channel side), joined on m3 verticals at the left end; each stage's SET, CLR and SLOW
reach their line on m3, or go down to the stage's own VSS rail (m3, via2, via1) where
`spice/str_ring.sp` ties them to VSS. VSS of the two rows is joined on m1 at the left end, VDD on
m1 at the right end. RST and RANGE leave `str_ctrl` on m3 across its top edge.

Ports in the top cell: RST, RANGE, P0 to P12 on m3 at the edges; VDD and VSS on the m1 rails.
`c_stage`'s ports: F, RB, SET, CLR, SLOW, Q, QB on m3; VDD, VSS on m1.

## Measured, revision 3 (make layout; signoff run signoff/str_ring.toml --only drc,lvs,pex,faults)

Sizes of `cells/c_stage.sch` at 3cf254c (revision 3, sized on the extracted stage: stacks
3/1.92 and 1.44/0.96, MPS 4.8 um in two fingers, MNS 1.44, output 1.25/0.66, reverse inverters
0.67 with nfets at L 0.55, capacitor switches 0.84, capacitors 1.4 (X) and 2.0 (QB) um square).
The first drawing of revision 3 (sizes of cc60e4d, narrower) measured 125.0 um2 and 2,773.8 um2.

- `c_stage.area_um2` = 158.6 um2 (17.495 x 9.065 um, its n-well 0.2 um beyond the top rail);
  `str_ring.area_um2` = 2,886.3 um2 (135.54 x 21.295 um), against the target of 2,500 um2: not
  met (doc/attempts/ring_area.md). The channel between the rows is 3.8 um wide.
- Stage-to-stage wires (pin to pin along the route, `wires.txt`): 18.27 to 19.64 um, all 26
  within 7.44% (the spread that `make layout` writes; it stops above 10%).
- DRC (KLayout deck and Magic's full rules), LVS and capacitance-only extraction pass for both
  cells; the low-Vt pfets extract as `sky130_fd_pr__pfet_01v8_lvt` (13 a stage with MPS's two
  fingers); the planted fault `tests/faults/rb_wrong_neighbour.patch` fails LVS of str_ring
  (`--only faults`).
- Not run on this drawing: the ring bench and every other simulation of the extracted ring
  (its frequency, spread and wire capacitances below are revision 2's).

## Measured, revision 2 (make layout; signoff run -j 2 signoff/str_ring.toml, extracted layout)

Sizes of `cells/c_stage.sch` at 071d8cc on branch `stage` (capacitors 1.72 and 0.97); layout at
fe9fabd (doc/attempts/spread_fast_extracted.md, attempt 9).

- Stage-to-stage wires (pin to pin along the route, `wires.txt`): 16.85 to 18.17 um, all 26
  within 7.8%.
- Area: `str_ring.area_um2` = 2,649.9 um2 (124.9 x 21.2 um), against the target of 2,500 um2:
  not met (doc/attempts/ring_area.md). `c_stage.area_um2` = 140.1 um2 (15.95 x 8.53 um, its
  n-well 0.2 um beyond the top rail).
- DRC (KLayout deck and Magic's full rules), LVS and capacitance-only extraction pass for both
  cells (`signoff run -j 2 signoff/str_ring.toml --only drc,lvs,pex`); the planted fault
  `tests/faults/rb_wrong_neighbour.patch` fails LVS (`--only faults`, at de60529).
- Wiring capacitance (sum of the extracted capacitors on each net): within one c_stage N 3.54,
  X 1.94, QB 2.19, Q 3.79 fF (`signoff extract signoff/str_ring.toml c_stage`); in the ring P(i)
  7.2-8.9 fF, QB 5.7-6.3 fF, N 3.7-3.9 fF, X 2.0 fF (`signoff extract signoff/str_ring.toml
  str_ring`). The row-cell stage of attempt 6 carried N 9.86, X 4.52, QB 5.38, Q 5.63 fF, and in
  the ring P 9.9-11.9, QB 9.5-11.4 fF.
- Ring bench on the extracted ring (`signoff sim -j 2 signoff/str_ring.toml ring --corner C`):
  tt 571.4 MHz, spread_fast 3.48% (spread_slow 0.10%); ff_cold 814.6 MHz, 2.38%; ss_hot 384.8
  MHz, 4.24% (spread_slow 6.80%); ss_cold: no row value, the post script stops on the slow ring
  (19 intervals of P12 after release + 30 ns, fewer than the 20 that measure/ring.tcl needs);
  `ring::measure` of measure/ring.tcl on that run's fast file alone gives 358.7 MHz and
  spread_fast 3.53%. The schematic at tt: 963.3 MHz, spread_fast 0.91% (`--schematic`, same
  sizes).

The extracted ring now runs at about 60% of its schematic's speed (40% with the row-cell stage)
and meets spread_fast at tt, ff_cold and ss_hot; see `doc/notes/layout.md`, 1.

With the ring bench run to release + 90 ns and c_stage's QB inverter and capacitors resized for
the drawn wires (bd94278; doc/notes/drawn_reverse_path.md), the whole CI run at 958ce65 gave, on
the extracted ring (`signoff/str_ring.toml`, SIGNOFF PASS): spread_fast 2.17% at tt (604.7 MHz),
1.21% at ss_cold (378.1 MHz), 4.77% at ss_hot (401.2 MHz), 0.90% at ff_cold (861.4 MHz); c_stage
144.5 um2, str_ring 2,699 um2. `signoff/entropy.toml` now simulates the same extracted cells.
