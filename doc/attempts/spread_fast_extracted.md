# spread_fast on the extracted ring: attempts

Row: ring.spread_fast_pct <= 10 at every corner (the locked row of `signoff/str_ring.toml`), here
on the drawn ring. Sizes: `cells/c_stage.sch` and `spice/str_ring.sp` at 071d8cc on branch
`stage` (capacitors 1.72 x 1.72 on X and 0.97 x 0.97 on QB), the same in every attempt.

Columns of the figures:
- caps: sum of the extracted capacitors on the net (fF), from `signoff extract
  signoff/str_ring.toml c_stage` (one stage alone) and, where given, from the extracted str_ring
  (`signoff extract signoff/str_ring.toml str_ring`, or the netlist that `signoff sim`
  simulated; range over the 13 stages);
- freq and spread: `signoff sim -j 2 signoff/str_ring.toml ring --corner tt` on the extracted
  ring (freq_fast_mhz, spread_fast_pct; spread_slow_pct beside them).

The same ring's schematic at tt: 963.3 MHz and spread_fast 0.91% (spread_slow 4.9%; `signoff sim
-j 2 signoff/str_ring.toml ring --corner tt --schematic`, sizes of 071d8cc); its estimated wire
loads were 3 fF on each P and 1.5 fF on each QB.

| attempt | c_stage (um) | N | X | QB | Q | in the ring: P / QB | freq (MHz) | spread_fast | spread_slow |
|---|---|---|---|---|---|---|---|---|---|
| 0: 8a7f755 layout, sizes of 071d8cc | 316.4 um2 | 11.35 | 10.85 | 5.08 | 5.57 | - | 329.9 | 45.8% | 10.0% |
| 1: reverse path side by side (387a9f7) | 26.66 x 10.79 | 10.03 | 5.02 | 6.85 | 5.34 | - | 357.1 | 21.4% | 2.8% |
| 2: no bare pin column | 25.60 x 10.79 | 10.02 | 5.14 | 6.88 | 5.33 | 9.5-12.5 / 10.9-13.8 | 355.3 | 22.3% | 3.0% |
| 3: QB's TG and capacitors beside MP2 | 25.60 x 10.79 | 11.37 | 4.83 | 5.86 | 5.04 | - | 367.1 | 12.2% | 2.1% |
| 4: columns 0.27 um apart (1a2d06d) | 24.69 x 10.79 | 11.28 | 4.85 | 5.86 | 5.04 | 9.1-12.0 / 9.6-12.4 | 368.2 | 12.9% | 2.0% |
| 5: TGs turned, N's strap moved, middle band in classes (ed66c72) | 24.69 x 10.79 | 9.86 | 4.52 | 5.38 | 5.63 | 9.8-12.7 / 9.3-12.0 | 385.3 | 15.5% | 2.0% |
| 6: bottom row's forward and reverse tracks 4.1 um apart (878ad60) | 24.69 x 10.79 | 9.86 | 4.52 | 5.38 | 5.63 | 9.9-11.9 / 9.5-11.4 | 389.3 | 15.6% | 1.8% |
| 7: two diffusion strings, no bands (layout/stagecell.tcl) | 15.95 x 8.53 | 3.76 | 1.99 | 2.33 | 3.77 | - | 566.4 | 3.09% | 0.02% |
| 8: F and RB pins at different heights, wires within 8% (de60529) | 15.95 x 8.53 | 3.81 | 1.99 | 2.40 | 3.81 | 7.2-8.9 / 5.8-6.7 | 566.0 | 3.43% | 0.12% |
| 9: QB's m2 over the p row (fe9fabd) | 15.95 x 8.53 | 3.54 | 1.94 | 2.19 | 3.79 | 7.2-8.9 / 5.7-6.3 | 571.4 | 3.48% | 0.10% |

In the ring N carries 11.6-12.1 fF and X 5.2-5.4 fF (attempt 4), 10.1-10.5 and 4.8-5.1 fF
(attempts 5 and 6). Less wiring made the ring faster (329.9 to 389.3 MHz over the six attempts), but
spread_fast did not follow it after attempt 3: attempts 5 and 6 take 1.4 fF off N and up to
1.6 fF off P and QB, add 0.6 fF to Q, and give 15.5-15.6% against 12.2-12.9%.

## Attempt 0: the first layout with the latest sizes
Columns (left to right): C2's capacitors, QB's TG, MP2/MN2, MPC|MNC, MPR/MNR, MPF/MNF, MPO/MNO,
the keeper, MPS|MNS, MP3/MN3, X's TG, C1's capacitors, MPI/MNI, the SLOW inverter. X runs from
MP3 (column 10) back to MP2's gate (column 3) in all three bands, beside SLOWB, which spans the
whole cell from the SLOW inverter to both TGs: X 10.85 fF (3.06 to slowb, 2.97 to VSS).

## Attempt 1: the reverse path side by side
Columns: C2, QB's TG, SLOW inverter, C1, X's TG, MP3/MN3 (X's strap), MP2/MN2, MPC|MNC (QB's
strap), MPR/MNR, MPF/MNF, MPO/MNO, keeper (N's strap), MPS|MNS, MPI/MNI, a bare CLR pin column.
X spans three columns: 10.85 to 5.02 fF; SLOW and SLOWB stay in the left five columns. QB now
runs from its TG (column 2) to MP2 (column 7): 5.08 to 6.85 fF. tt: 45.8% to 21.4%: the reverse
path (N to X to QB) had been the slow one.

## Attempt 2: no bare column
SET's strap on MP2/MN2's column, CLRB's on MPS|MNS, CLR's on MPI/MNI; 1.06 um narrower. tt:
22.3% (no change beyond the run's own variation). Folding the MOS capacitors into two fingers of
0.86 (and 0.485) was tried on this attempt and dropped: the p and n rows lose 0.76 um of height,
but the cell gains 3.3 um of width (28.87 um), which every stage-to-stage wire would add; it also
met an LVS failure (doc/notes/layout.md, 5).

## Attempt 3: QB's TG and capacitors beside MP2
Columns: SLOW inverter, C1, X's TG, MP3/MN3 (X), MP2/MN2 (SET), QB's TG (SLOWB), C2 (C2),
MPC|MNC (QB), MPR/MNR (RB), MPF/MNF (F), MPO/MNO (Q), keeper (N), MPS|MNS (CLRB), MPI/MNI (CLR).
QB spans four columns instead of six: 6.88 to 5.86 fF (1.45 of it to C2, which floats on its
capacitors while SLOW = 0). N rises to 11.37 fF: its middle-band track from MP3's gate to MPO's
runs beside CLRB's. tt: 22.3% to 12.2%, 367.1 MHz.

## Attempt 4: columns at diffusion spacing (1a2d06d)
The gap between columns 0.34 to 0.27 um (the diffusion spacing; every device's outline is its
diffusion or less), c_stage 25.60 to 24.69 um, str_ring 4,960 to 4,712 um2, stage-to-stage wires
27.21-28.51 um (4.8%). tt: 12.9%, 368.2 MHz. The whole run (`signoff run -j 2
signoff/str_ring.toml` at 1a2d06d): DRC, LVS, extraction and the fault pass; spread_fast 12.9% at
tt and 11.9% at ff_cold (525.2 MHz); no figure at ss_cold and ss_hot (18 and 19 intervals of P12
after release + 30 ns, fewer than the 20 that measure/ring.tcl needs).

## Attempt 5: TGs turned, N's strap beside its devices, middle band in classes (ed66c72)
Both TGs drawn with their capacitor node on the left in p and n (towards the capacitor's column,
X and QB on the right towards MP3 and MPC): X 4.85 to 4.44 fF, QB 5.86 to 5.34 fF. SLOWB's
strap on X's TG, C2's capacitors between MP2 and QB's TG. N's strap on MPS|MNS, now between
MPO/MNO and the keeper (its band tracks one column shorter); the keeper carries CLRB's strap.
The middle band's tracks in classes: N alone on the track next to the n row, the short switching
stubs (X, QB, F, RB, C1, C2) on the next, the static nets (SLOW, SLOWB, SET, CLR, CLRB) and Q's
track to the keeper beyond: N to CLRB 1.40 to 0.87 fF, to SET 0.98 to 0.31 fF. One stage: N
9.86, X 4.52, QB 5.38, Q 5.63 fF (Q gains 0.6 fF from CLRB's strap and N's band tracks). tt:
385.3 MHz, 15.5%.

## Attempt 6: the bottom row's forward and reverse tracks apart (878ad60)
The global lines (rstp, rstf, rsts, slow) of the bottom row move from over its outer rail to over
its VDD rail (its channel side), which frees the lower of its tracks' two heights: F wires at
6.99 um, RB wires at 2.89 um (were 7.27 and 6.61, a pitch apart). The channel narrows from 3.0 to
2.2 um; wires 27.05-28.40 um (5.0%); str_ring 4,575.9 um2. In the ring P 9.9-11.9 fF and QB
9.5-11.4 fF (were 9.8-12.7 and 9.3-12.0). tt: 389.3 MHz, 15.6%. The whole run (`signoff run -j
2 signoff/str_ring.toml`): DRC, LVS, extraction and the fault pass; spread_fast 15.6% at tt and
4.5% at ff_cold (554.9 MHz); no figure at ss_cold (19 intervals of P12 in the fast ring) and at
ss_hot (15 in the slow ring; the post script stops on it).

## Attempt 7: two diffusion strings without routing bands
c_stage redrawn by `layout/stagecell.tcl`: one p string over one n string, the devices of a
series stack on shared diffusion (no contact on its inner nodes pu1, pu2, pd1, pd2), each
device one finger as in `cells/c_stage.sch`, every contact beside the wider of its two devices
so that each device is contacted over its whole width. The p and n drains of a node are joined
by an m1 strap in their column; gate nets run on li across the middle (under the straps), the
static nets on m2 (CLRB over the n row), ports on m3. Left to right: the CLR inverter, C2's
capacitors, the SLOW inverter | QB's TG, MP2/MN2, C1's capacitors | X's TG, MP3/MN3 and
MPO/MNO (both gated by N through one poly bridge) | MPS, MPC|MNC, MPR/MNR, MPF/MNF, the keeper
MPK beside the cut MNS, MNK (L = 3 um) at the end. 15.95 x 8.53 um (136 um2, was 273).

Two facing rows need each stage's Q pin about as far left of its F pin as its QB pin is right
of its RB pin (the four wires that cross between the rows are then as short as the in-row
ones): QB runs on m2 from its strap to a pin 1.48 um right of RB, Q's pin stands on its m2
line 1.48 um left of F. Consecutive in-row wires then overlap in both rows, so the bottom row's
F and RB wires alternate between two tracks each, as the top row's already did (doc/notes/
layout.md, 6). Stage-to-stage wires 17.42-19.41 um (11.4%), str_ring 2,744 um2.

One stage: N 3.76 fF (1.08 to VSS, 0.63 to Q, 0.60 to QB, whose m2 runs 0.55 um below N's m2
over 4 um), X 1.99, QB 2.33, Q 3.77 fF (1.81 to VSS: its m2 line to the keeper runs over the n
row). tt: 566.4 MHz, spread_fast 3.09% (the schematic with estimated wire loads: 900 MHz, 2.1%).
ss_cold (same layout, `signoff sim -j 2 signoff/str_ring.toml ring --corner ss_cold`): the post
script stops on the slow ring (18 intervals of P12 after release + 30 ns, fewer than 20), so the
run gives no row value; `ring::measure` of `measure/ring.tcl` applied to that run's fast file
alone (build/signoff/str_ring.sim.ring/spec/ring/ss_cold/ring_fast.dat) gives 354.5 MHz,
spread_fast 3.00%, parity duty 51.3%.

## Attempt 8: F and RB pins at different heights (de60529)
With four in-row track groups at one pin height, two of them sat two pitches away and their
wires were 2 x 0.66 um longer than the others (11.4%). F's m3 pin now reaches 1.0 um below the
pads and RB's 1.1 um above them (QB's and Q's pins span the same heights), so each kind's two
tracks sit beside its own pins; the channel widens only until the wires are within 8% (was 5%,
which no channel width reached). Wires 16.85-18.17 um (7.8%), channel 2.4 um, str_ring 2,650
um2. One stage: N 3.81, X 1.99, QB 2.40, Q 3.81 fF (F and RB 1.05 and 1.04 with their longer
pins). In the ring (`signoff extract signoff/str_ring.toml str_ring`): P 7.2-8.9 fF (3.1 of
P0's to VSS, 0.7 to QB1, 0.7 to N of stage 0), QB 5.8-6.7, N 4.0-4.2, X 2.0 fF. tt: 566.0 MHz, spread_fast 3.43%.

## Attempt 9: QB's line over the p row (fe9fabd)
QB's m2 from its strap to its pin ran at the p pads' level, 0.55 um below N's m2 line for 4 um
(0.60 fF from N to QB). It now runs over the p row (1.2 um above the p string's bottom edge),
reached by an m1 riser on QB's p contact. One stage: N 3.54 fF, X 1.94, QB 2.19, Q 3.79; in the
ring N 3.7-3.9, QB 5.7-6.3, P 7.2-8.9, X 2.0 fF. tt: 571.4 MHz, spread_fast 3.48% (spread_slow
0.10%). ss_cold: the post script again stops on the slow ring (19 intervals of P12 after release
+ 30 ns); `ring::measure` on the run's fast file alone: 354.5 to 358.7 MHz, spread_fast 3.53%.
ff_cold: 814.6 MHz, spread_fast 2.38% (spread_slow 1.78%). ss_hot: 384.8 MHz, spread_fast 4.24%
(spread_slow 6.80%).

## Tried and dropped (extracted c_stage only, no ring run)
- The keeper and MPS|MNS beside MPC|MNC (SET and CLRB over three columns): N 12.44 fF, QB 7.10
  fF, both worse (QB crosses two more columns, N's bands widen).
- N's strap on MPO/MNO's column and Q's on the keeper's: N 11.05, Q 5.47 fF, stage-to-stage
  wires 9.0% apart (Q's pin 2.8 um further from F).
- N's strap on MPF/MNF's column, F's on MPO/MNO's, Q's on the keeper's: N 11.01, Q 5.45 fF.
- Band tracks of the switching nets (N, X, QB, Q) next to the devices and the static ones next to
  the rails: totals unchanged (N 11.33 fF; 0.6 fF moved from VSS to VDD).
- The forward and reverse tracks over a row 1.32 um apart instead of 0.66 (P(i) couples 2.4 fF
  to QB(i+1) along their parallel in-row runs): the bottom row's P and QB lose 0.7-1 fF, but the
  channel widens to 6.6 um and the wires grow to 30.15-32.77 um (8.7% apart), so the top row's
  QB gains; not run.

## Where the rest of the wiring sits (attempt 9)
In one c_stage: N 1.1 fF to VSS, 0.6 to Q, 0.6 to VDD, the rest below 0.25 each (its m2 line
from the MP3/MPO bridge to MNK's drain, about 7.7 um, and the strap). Q 1.8 fF to VSS: its m2
line to the keeper runs over the n row, and its pin reaches down to it. In the ring each P
carries 7.2-8.9 fF: its 17-18 um stage-to-stage wire (m4 and m3 stubs), the phase stub across
the outer rail (3.1 fF of P0's to VSS), 0.7 to the neighbouring QB and 0.7 to its own stage's N.
QB 5.7-6.3 fF, about 3.5 of it the wire to RB of the stage before. Attempts 0 to 6 (row cells
with bands) carried 10-12 fF on P, N and QB.

## Still to try
- Q's line to the keeper in the middle instead of over the n row, and the phase stub shorter:
  P is now the most loaded node (7-9 fF against the schematic's estimated 3 fF).
- `str_ctrl` as diffusion strings of the stage's height (doc/attempts/ring_area.md).
- ss_cold gives no row value because the bench's slow ring is too slow for its window (19
  intervals of P12 after release + 30 ns, 20 needed), not because of the fast range (358.7 MHz,
  3.53% from the same run's fast file); the row needs the bench's window or the slow ring's
  speed at ss_cold to change.
