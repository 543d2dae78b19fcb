# Layout of the ring: design failures met

Figures name their commit on branch `layout`, the command and the corner. "Extracted" is the
layout's capacitance-only netlist from `signoff run signoff/str_ring.toml` (or `signoff sim
signoff/str_ring.toml ring`); "schematic" is the same command with `--schematic`. The ring bench
is `benches/ring.sp` as on this branch (RANGE held static).

## 1. The extracted ring runs at half its schematic's speed or less (fixed by the dense stage)

**Failure.** First drawn ring (594046f, first-cut c_stage): freq_fast_mhz 466.8 at tt extracted,
against 962 MHz on the schematic (first cut, README). At ss_cold and ss_hot the ring bench gave no
figure at all: `measure/ring.tcl` found 15 and 17 intervals of P12 after release + 30 ns in the
slow ring, fewer than the 20 it needs, so spread_fast (the locked row) had no value at those two
corners; it was 2.83% at tt and 0.59% at ff_cold. With the revision-2 stage (9d7ea12):
freq_fast_mhz 370.8 at tt extracted against 982.7 schematic (`signoff sim signoff/str_ring.toml
ring --corner tt --schematic`), 528.7 MHz at ff_cold; at ss_cold and ss_hot the fast ring gave 17
and 19 intervals, again too few for a figure.

**Cause.** Wiring capacitance on every switching node. In the row-cell style each drain runs on
m1 to a band track (m2) above or below its device row, and a net on both p and n drains crosses
the whole cell height on an m3 strap. Extracted wiring of 9d7ea12 (sum of the capacitors on the
net): N 11.5-11.8 fF, X 11.1-11.4 fF, QB 9.1-11.6 fF, P 10.4-12.9 fF in the ring; the schematic
carried 3 fF on each P and 1.5 fF on each QB. N is about 9 fF of device load on the schematic, so
its load roughly doubles; QB's (about 5 fF) doubles or more. The stage-to-stage wires are 28-29
um long: two facing rows of 25.5 um stages with equal wires cannot be shorter than the rows'
distance plus half a stage.

**What was done.** Folded wide p devices (MPC, MPF, MPO as two fingers, N and Q on the middle
drain), p and n devices on different gates side by side in one column, QB's and Q's straps next
to RB and F, in-row wires over the rows instead of in a channel (first cut: 25-26 um down to
20.1-20.8 um), tighter bands. First cut, extracted, in the ring: N 10.9-11.3 to 7.2-7.4 fF; tt: freq_fast 466.8 to
513.7 MHz (811d977, `signoff sim signoff/str_ring.toml ring --corner tt`).

**With the sizes of 2d244cd on branch `stage` (7b97a7d here).** Extracted: freq_fast_mhz 332.4
and spread_fast_pct 47.9 at tt, 470.3 MHz and 48.4% at ff_cold, no figure at ss_cold and ss_hot
(15 and 17 intervals); the slow range 1.7% at tt. The same circuit's schematic at tt: 963.3 MHz,
spread_fast 0.91% (`signoff sim -j 2 signoff/str_ring.toml ring --corner tt --schematic`). So the
fast range's failure is the layout's: the wiring moves Drr against Dff (QB and X carry about as
much wiring as N) and the ring leaves the top of its curve.

**With the sizes of 071d8cc on branch `stage` (capacitors 1.72 and 0.97).** The same layout
(8a7f755): 329.9 MHz and spread_fast 45.8% at tt, extracted (`signoff sim -j 2
signoff/str_ring.toml ring --corner tt`). In one c_stage, N 11.35 fF, X 10.85 fF (3.06 of it to
SLOWB, whose track spans the cell from the SLOW inverter to both TGs), QB 5.08 fF, Q 5.57 fF.

**What was done next (doc/attempts/spread_fast_extracted.md).** The reverse path's devices side
by side (X's TG, MP3/MN3, MP2/MN2, then C2 and QB's TG beside MP2 and QB's strap), the SLOW
inverter next to the two TGs, columns at diffusion spacing (0.27 um), both TGs drawn with their
capacitor node towards the capacitor in p and n, N's strap beside its devices, the middle band's
tracks in classes (N next to the n row, the short switching stubs next, the static nets beyond),
and the bottom row's global lines over its channel side so that its forward and reverse tracks
sit 4.1 um apart. One c_stage: N 11.35 to 9.86 fF, X 10.85 to 4.52 fF, QB 5.08 to 5.38 fF (its
TG and capacitors now beside MP2), Q 5.57 to 5.63 fF; in the ring P 9.9-11.9 fF and QB 9.5-11.4
fF. At tt, extracted: 329.9 to 389.3 MHz; spread_fast 45.8% to 12.2-12.9% (attempts 3 and 4),
then 15.5-15.6% as N, P and QB lost another 1-1.6 fF (attempts 5 and 6): past attempt 3 the
spread no longer falls with the wiring.

**Still open.** The row-cell style itself: every drain runs on m1 to an m2 band at the rails and
every net on both rows crosses the cell on an m3 strap, so N keeps about 10 fF (2.6 to VSS and
1.9 to VDD from its drain strips, beside source strips, and its three band tracks) and each of
P and QB gains about 5-6 fF from the 27-28 um stage-to-stage wires (in the top row P(i) still
couples to QB(i+1), their tracks a pitch apart). The schematic's loads (3 fF on P, 1.5 on QB)
need a stage without bands (shared diffusion along the stacks, p and n drains joined in their
column) at about half the width; and, since the spread has stopped following the wiring, the
stage's sizes re-centred on its extracted netlist.

**Fix (doc/attempts/spread_fast_extracted.md, attempts 7 to 9).** c_stage redrawn without bands
(`layout/stagecell.tcl`): two diffusion strings with shared diffusion along the stacks, p and n
drains joined by an m1 strap in their column, gate nets on li across the middle, 15.95 x 8.53 um.
One stage: N 9.86 to 3.54 fF, X 4.52 to 1.94, QB 5.38 to 2.19, Q 5.63 to 3.79 fF; in the ring
P 7.2-8.9 fF, QB 5.7-6.3, N 3.7-3.9, X 2.0 fF; stage-to-stage wires 27-28 um to 16.9-18.2 um.
tt, extracted: 389.3 to 571.4 MHz, spread_fast 15.6% to 3.5%; ff_cold 814.6 MHz, 2.4%; ss_hot 384.8
MHz, 4.2%; ss_cold 358.7 MHz, 3.5% (fast range only: the bench's slow ring gives too few
intervals there). Still about 60% of the schematic's 963 MHz: P carries 7-9 fF against the
schematic's estimated 3 fF (its 17-18 um wire, Q's line to the keeper over the n row, and the
phase stub across the rail).

## 2. LVS: gate shorted to source and drain in folded devices

**Failure.** `signoff extract signoff/str_ring.toml c_stage`: "the ports SET and VDD are
shorted"; str_ring: "VDD and VSS are shorted". The extracted two-finger devices had gate, source
and drain on one net.

**Cause.** Below L = 0.26 um (`min_allc`) the kit's generator puts the gate contacts of
neighbouring fingers on opposite sides of the diffusion. The script's m1 bar that joins the
fingers' gate contacts then covered the whole device, source and drain contacts included.

**Fix.** Fingered devices are drawn with `min_allc 0` and `min_effl 0.30`: every gate contact on
the middle band's side, the finger pitch stretched so that the contacts keep their poly and li
spacing (Magic DRC clean).

## 3. DRC: m3 area and spacing

**Failure.** Magic's rules: met3.6 (m3 area < 0.24 um2) on the bare pin pads of c_stage (0.42 x
0.38 um); later met3.2 (m3 spacing 0.24 um < 0.3) between the m3 verticals that join the global
lines at the ring's left end, once the m4 track pitch had gone down to 0.66 um.

**Fix.** Every m3 pad is at least 0.6 um tall; the left-end verticals keep their own 0.76 um pitch.

## 4. Stage-to-stage wires of unequal length

**Failure.** `build/layout/wires.txt` spreads (longest over shortest, less 1) of 21.4% (a fixed
jog on the far-end wires), 20.1% (after the stage grew: Q 1.79 um right of F), 23.2% and 10.7%
(in-row tracks over the rows packed a pitch apart), 7.4% (revision-2 stage, 25.5 um wide, with a
1.0 um channel). Moving a track by a pitch changes two stubs, so 0.66 um of pitch is 1.3 um of
wire.

**Cause.** The four wires that cross the channel are as long as the rows' distance plus the
horizontal offset, while in-row wires are one stage long plus their stubs; in the top row, which
runs right to left, consecutive wires overlap and need two alternating tracks.

**Fix.** The top row is shifted by half a stage, so that the four crossing wires are equal; Q
and QB leave their full-height straps at the height of F and RB, so that each wire's ends are
level; each in-row track may sit below or above its pins (the two heights that give the crossing
wires' length), and every combination is tried; the channel widens until all 26 wires are within
5%. Result (9d7ea12): 27.98-29.28 um, 4.6%.

## 5. LVS: a folded capacitor one grid step wide

**Failure.** `signoff extract signoff/str_ring.toml c_stage` with the MOS capacitors drawn as two
fingers: "XMCP2 is pfet_01v8 W=0.97 L=0.97 in the schematic and W=0.98 L=0.97 in the layout"
(and XMCN2).

**Cause.** Each finger is W/nf on the 5 nm grid, 0.485 um, which the kit's generator drew as
0.49 um, so two fingers made 0.98 um.

**Fix.** The capacitors stay single devices (folding them widened the cell by 3.3 um anyway); a
folded device needs a W/nf that the generator draws exactly (0.485 became 0.49).

## 6. LVS: all phases of the bottom row shorted

**Failure.** First ring with the dense stage: `signoff run -j 2 signoff/str_ring.toml --only
drc,lvs,pex`: "the ports P0 and P1 are shorted; the ports P0 and P2 are shorted; ...".

**Cause.** The new stage puts Q's pin left of F's and QB's right of RB's (so that the wires which
cross between the rows are as short as the in-row ones). Consecutive in-row wires then overlap
by 1.5 um; the bottom row still drew all its F wires on one m4 track and all its RB wires on
another, so every F wire touched the next.

**Fix.** Each kind of in-row wire alternates between two tracks in both rows (`ring_top.tcl`,
groups bFa bFb bRa bRb as in the top row).

## 7. Area figure four times the cell

**Failure.** `signoff run ... --only drc,lvs,pex`: c_stage.area_um2 = 545.8 for a 15.95 x 8.53 um
cell; str_ring 4,051.6 against Magic's 2,744 um2.

**Cause.** c_stage was drawn before any device of the kit's generator in the Magic session; the
generator's first call changed Magic's internal grid, and the cell's FIXED_BBOX (written in
internal units of 5 nm) was doubled with it.

**Fix.** `str_ring.tcl` plans `str_ctrl` (which calls the generator) before it draws c_stage:
c_stage.area_um2 = 140.1, str_ring 2,744.5 um2.

## 8. Stage-to-stage wires 11.4% to 12.7% apart

**Failure.** `build/layout/wires.txt`: 17.61-19.85 um (12.7%), then 17.42-19.41 um (11.4%) with
alternating tracks, against equal within 10%.

**Cause.** First the Q and QB pins stood at unequal distances from F and RB (2.6 and 1.5 um), so
the crossing wires differed; then four in-row track groups shared one pin height, and two of
them had to sit a pitch further out (2 x 0.66 um longer wires).

**Fix.** Q's pin as far left of F as QB's is right of RB (1.48 um); F's and RB's pins 2.1 um
apart in height so that each kind's tracks sit beside its own pins; the channel widens until the
wires are within 8%: 16.85-18.17 um (7.8%).

## 9. A gate column with unequal lengths extracted open

**Failure.** With QB's inverter at L 0.18 um (MP2) and 0.21 um (MN2) and the capacitors of 1.88
and 1.06 um, the extracted c_stage held X at MP2/MN2's gates as a net of its own
(net_3_87_3_895, apart from the X that MP3/MN3 drive): the stage bench stopped with a singular
matrix at that node and no q events (`signoff sim signoff/entropy.toml stage --corner tt`).

**Cause.** Not traced. Lengths 0.18 / 0.25, 0.21 / 0.3 and 0.21 / 0.21 in the same column extract
whole; the drawn c_stage of bd94278 (0.18 / 0.25) passes LVS (`signoff run
signoff/str_ring.toml --only drc,lvs`).

**Fix.** None in the generator: that sizing was dropped. LVS in `signoff/str_ring.toml` refuses
such a layout, so it cannot reach a run of `signoff/entropy.toml` unnoticed in CI.

## 10. The revision-3 drawing broke at sizes other than the provisional ones

**Failure.** Drawn with other sizes in the stage's range (`signoff run signoff/str_ring.toml
--only drc,lvs` on copies of the project with the table and the schematic resized): a one-finger
MPS stopped the script (`key "MPS.1" not known`); all devices at their least stopped the ring
("no shift of the top row leaves room for the tracks"), then shorted SET, CLR, SLOW and Q; of
twelve random sets, nine failed DRC (m1 notches, mcon and poly spacing) and one LVS (N on CLRB).

**Cause.** The strings named MPS's two fingers; the m2 lines over the n row sat at fixed heights
(1.35 and 1.85 um) and met the n pads of a narrow row; the keeper's column and SET's pin were
placed from a 3 um keeper gate, so a short keeper put Q's via on N's strap and SET's pin beyond
the cell; columns were spaced by their row's gates only, while through the middle a shared
column's poly is as wide as its wider gate (and MNS's gate may be wider than its pad); a strap
step between contacts 0.24 um apart left a 0.01 um m1 notch; a short output-nfet contact took
two mcons 0.19 um apart; a stage under 6.4 um left no room for the ring's eight m4 lines, and
the top row's two tracks of a kind (needless there, since its wires do not overlap) had to sit
a pitch apart.

**Fix.** `layout/stagecell.tcl`: MPS in one finger left of MNS or two over it; column spacing
from the widest gate through the middle, and least distances for MNS's, RB's and the keeper's
columns; the n row lifted under two m2 lines at least 0.8 um up; the cell as wide as SET's pin
needs and as tall as the ring's lines need; straps stepped as tall as an mcon's cover; one
mcon on a short contact. `layout/ring_top.tcl`: one track a kind over the top row, and an
error above 10% spread, and an end to the channel search after five widenings that better the
spread by less than 0.2 points (all devices at their least took some 12 minutes to draw,
against 40 s now). A second random batch found one more m1 notch (Q's second mcon 0.13 um
below the strap's cover on a 0.59 um contact): the second mcon now needs 0.14 um of m1
spacing to the strap's. All devices at their least and at their largest, a one-finger MPS,
and 24 random sets then passed DRC and LVS.

## 11. MPS of 3 um in two fingers extracted as 2 um

**Failure.** With the revision-3 sizes (W(MPS) 3, NF 2) LVS of c_stage: "XMPS is pfet_01v8_lvt
W=3 L=0.35 in the schematic and W=2 L=0.35 in the layout".

**Cause.** The finger width was `$W / $nf` in Tcl's integer arithmetic (3 / 2 = 1).

**Fix.** `double($W) / $nf` in `stagecell.tcl` (and in `rowcell.tcl`): two fingers of 1.5 um;
LVS matches.

## 12. The wrong-neighbour fault took 495 s to build

**Failure.** `signoff run signoff/str_ring.toml --only faults`: 495 s, of which the LVS run took
1 s.

**Cause.** The patch changed the wire that the track search balances; the search never met its
aim with one wire two stages long and tried every channel width.

**Fix.** The patch moves only the drawn wire (`$draw && $i == 3`): the fault builds in seconds
and still fails LVS of str_ring (16-24 s for the whole check).
