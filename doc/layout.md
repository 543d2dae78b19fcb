# Layout of the ring (c_stage, str_ring)

`make layout` runs `layout/str_ring.tcl` in Magic (SKY130, `sky130A.magicrc`) and writes
`build/layout/c_stage.gds`, `str_ctrl.gds` (RANGE latch, SLOW buffer and preset decode),
`str_ring.gds` and `wires.txt` (the length of each stage-to-stage wire). Nothing under `build/`
is committed. `make layout-png` draws `doc/layout.png` from the GDS with KLayout
(`layout/png.py`).

| file | what |
|---|---|
| `layout/str_ring.tcl` | device sizes (W, L, fingers), the device tables and column orders of `c_stage` and `str_ctrl`, placement choices; reads the stage connections from `spice/str_ring.sp` and stops if they are not F = P(i-1), RB = QB(i+1), Q = P(i) |
| `layout/rowcell.tcl` | draws a row cell from a device table (the kit's generators `sky130::sky130_fd_pr__nfet_01v8_draw` and `..._pfet_01v8_draw`) |
| `layout/ring_top.tcl` | places the 13 stages and `str_ctrl`, draws the ring's wires, global lines, rails and ports |
| `layout/png.py` | the picture |

Sizes follow `cells/c_stage.sch` and `spice/str_ring.sp` of revision 2 (the reverse path N to X to
QB with SLOW-switched MOS capacitors; the RANGE latch). A size changed in the schematic is changed
in the table at the top of `layout/str_ring.tcl`; LVS catches any difference.

## Row cells (c_stage, str_ctrl)

Both cells are drawn by the same procedure, from bottom to top:

- VSS rail (m1, 0.48 um) over a p-tap strip; a band of m2 tracks for the n devices' drain nets;
- the n devices, tops aligned, gate contacts on top;
- the middle band: a m1 gate strip from each n gate up to the p gate above it, crossed by m2
  tracks for the gate nets; each port's m3 pin sits here;
- the p devices, bottoms aligned, gate contacts below; the n-well from here to the top;
- a band of m2 tracks for the p devices' drain nets; VDD rail (m1) over an n-tap strip.

Devices stand in columns, a p device over an n device on the same gate. A p and an n device on
different gates (the C-element's SET/CLR cuts, the transmission gates) share a column side by
side, each with its own gate strip. Sources on a rail run straight into it on m1; every other
contact runs on m1 to its band track (via1). Tracks in each band are assigned left-edge first.
A net in more than one band, and every port, has one m3 strap at its column, with via2 onto each
of its tracks. MPC, MPF and MPO are drawn as two fingers, so that the p row is 1.5 um tall and N
and Q sit on the shared middle drains. The cells abut in a row: rails, taps and n-well run on.

Devices that share a node stand next to each other, so that its band tracks stay short. Both
transmission gates have their capacitor node on the left in p and n (towards the capacitor's
column). The middle band's tracks are assigned in classes: N on the track next to the n row,
the short switching stubs (X, QB, F, RB, C1, C2) on the next one, the static control nets (SLOW,
SLOWB, SET, CLR, CLRB) and Q's track to the keeper beyond, so that no static net runs beside N.

`c_stage` is 24.69 x 10.79 um (273 um2), 14 columns, 0.27 um apart (the diffusion spacing). From
the left (strap net in brackets): the SLOW inverter (SLOW), C1's capacitors (C1), X's TG
(SLOWB), MP3/MN3 (X), MP2/MN2 (SET), C2's capacitors (C2), QB's TG, MPC|MNC (QB), MPR/MNR (RB),
MPF/MNF (F), MPO/MNO (Q), MPS|MNS (N), the keeper (CLRB), MPI/MNI (CLR). The reverse path N to X
to QB and its SLOW-switched capacitors lie side by side left of the C-element; QB's pin sits one
column left of RB and Q's one column right of F, so that a stage's wires to its two neighbours
start and end close together. `str_ctrl` has the height of `c_stage` and the width of one stage
(15 columns).

## The ring (str_ring)

Two facing rows, all cells in the same orientation (VSS below, VDD above):

- bottom row: stages 0 to 6, left to right, at x = i p (p = 24.69 um, the stage's width);
- top row: `str_ctrl` at its left end, then stages 12 down to 7, left to right, shifted left by
  by about half a stage (12.345 um) against the bottom row;
- a channel between the rows (2.20 um here) with one m2 and one m4 track at its middle.

Every stage-to-stage wire leaves its pin on m3, runs on one horizontal track and lands on m3:
F(i) from Q(i-1), RB(i) from QB(i+1). In-row wires run on m4 over their row: one track for the
bottom row's F wires and one for its RB wires; the top row runs right to left, where consecutive
wires overlap, so its F and RB wires each alternate between two tracks. The four wires that cross
between the rows (F7 from Q6 and RB6 from QB7 at the right end, F0 from Q12 and RB12 from QB0 at
the left end) run in the channel. The half-stage shift makes those four equally long, and each
over-row track sits at the height (below or above the pins) that makes its wires as long as
them; the script widens the channel until every wire lies within 5% of the others, and prints
the lengths to `build/layout/wires.txt`. In the bottom row the forward and the reverse track
take the two heights (below and above the pins) far apart (2.89 and 6.99 um, 4.1 um apart): the
in-row F and RB wires of neighbouring stages run a whole stage side by side, and a pitch apart
(0.66 um) they coupled 2.4 fF from each P(i) to QB(i+1).

Each phase P(i) = Q(i) leaves on m3 across its row's outer rail (bottom row downwards, top row
upwards), labelled P(i) at the edge: every phase leaves on the same metal, with the same stub
length, toward its flip-flop. The preset lines rstp, rstf, rsts and slow leave `str_ctrl` and
run on m4 over the VDD rail of each row (one line each: the top row's outer side, the bottom
row's channel side), joined on m3 verticals at the left end; each stage's SET, CLR and SLOW reach their line on m3, or go down to the stage's own VSS
rail (m3, via2, via1) where `spice/str_ring.sp` ties them to VSS. VSS of the two rows is joined
on m1 at the left end, VDD on m1 at the right end. RST and RANGE leave `str_ctrl` on m3 across
the top row's VDD rail.

Ports in the top cell: RST, RANGE, P0 to P12 on m3 at the edges; VDD and VSS on the m1 rails.
`c_stage`'s ports: F, RB, SET, CLR, SLOW, Q, QB on m3 in its middle band; VDD, VSS on m1.

## Measured (make layout; signoff run -j 2 signoff/str_ring.toml, extracted layout)

Sizes of `cells/c_stage.sch` at 071d8cc on branch `stage` (capacitors 1.72 and 0.97); layout as
committed after 1a2d06d (doc/attempts/spread_fast_extracted.md, attempt 6).

- Stage-to-stage wires (pin to pin along the route, `wires.txt`): 27.05 to 28.40 um, all 26
  within 5.0%.
- Area: `str_ring.area_um2` = 4,575.9 um2, against the target of 2,500 um2: not met
  (doc/attempts/ring_area.md). `c_stage.area_um2` = 272.6 um2 (24.69 x 10.79 um).
- DRC (KLayout deck and Magic's full rules), LVS and capacitance-only extraction pass for both
  cells; the planted fault `tests/faults/rb_wrong_neighbour.patch` fails LVS (faults check).
- Wiring capacitance (sum of the extracted capacitors on each net): within one c_stage N 9.86,
  X 4.52, QB 5.38, Q 5.63 fF (`signoff extract signoff/str_ring.toml c_stage`); in the ring P(i)
  9.9-11.9 fF, QB 9.5-11.4 fF, N 10.1-10.5 fF, X 4.8-5.1 fF (`signoff extract
  signoff/str_ring.toml str_ring`).
- Ring bench on the extracted ring: fast range 389.3 MHz and spread_fast 15.6% at tt, 554.9 MHz
  and 4.5% at ff_cold; no figure at ss_cold (the fast ring gives 19 intervals of P12 after
  release + 30 ns, fewer than the 20 that measure/ring.tcl needs) and at ss_hot (the slow ring
  gives 15). Its schematic at tt: 963.3 MHz, spread_fast 0.91% (`signoff sim -j 2
  signoff/str_ring.toml ring --corner tt --schematic`, same sizes).

The extracted ring runs at about 40% of its schematic's speed and misses the spread_fast row at
tt: see `doc/notes/layout.md`.
