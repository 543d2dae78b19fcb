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

## Where the rest of the wiring sits (attempt 6)
In one c_stage: N 2.6 fF to VSS and 1.9 to VDD (its drain strips run to the bands beside source
strips, and its three band tracks), 1.0 to Q, 0.9 to CLRB, 0.7 to pu2. X 1.0 to VDD, 0.9 to
VSS, 0.7 to SLOWB (X's TG gate). QB 1.7 to VSS, 1.3 to C2 (which floats on its capacitors while
SLOW = 0), 1.2 to VDD. In the ring each P and QB gain about 5-6 fF from the 27-28 um
stage-to-stage wires; in the top row, which runs right to left, the F and RB wires alternate
over four tracks a pitch apart and P(i) still couples to QB(i+1) there. The row-cell style
(drains on m1 to m2 bands at the rails, nets on m3 straps) costs each inner net 4.5-10 fF
whatever the column order; the schematic's 3 and 1.5 fF need a stage drawn without the bands
(shared diffusion along the stacks, p and n drains joined in their column) and about half as
wide.

## Still to try
- Re-centring the stage's sizes on the extracted stage (the model bench on the extracted
  netlist): the spread no longer falls with the wiring, so the balance of the forward and
  reverse paths, not the total load, now sets it.
- The dense stage above (no bands), which is the only way to the schematic's loads.
- The top row's tracks: F and RB wires on separate halves of the row.
