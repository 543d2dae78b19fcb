# c_stage: the Charlie parameter is a tenth of the plan's, and the slow range clusters

**Failure.** The plan's operating point asks for Dch/Dmean 0.45-0.55. Every C-element sizing
tried gave 0.05-0.19 (scratch stage decks at tt, schematic, fit of the delay against input
separation; benches/stage.sp and measure/stage.tcl give the same figure for the final cell).
With the reverse input taken from the next stage's core node (QB = core, no inverter, the
plan's DR3 form) and Dch of about 30 ps on Dmean of about 230 ps, Dff - Drr was 0.3-0.8 Dmean:
the fast range sat at Charlie slope S of about 0.9 and the slow range at 0.99. The ring then ran
with tokens in pairs (one-stage pulses), 48% spread in the fast range and 70% in the slow range
at tt (scratch ring deck, 13 stages with minimum-inverter loads).

**Cause.** In a static C-element the Charlie effect comes from the overlap of the two input
ramps on the stacked devices; its width is a fraction of the input transition time, while the
stage delay also holds the output inverter and the keeper fight. Slower input edges widen it
(30 fF on each input gave 48 ps), but at a cost in power and speed that grows as fast as the
gain. Internal stack capacitance and keeper strength did not raise it. Spread from a rise/fall
difference eps grows as 2 eps / ((1 - S) T): at S near 1 a few ps of eps is tens of per cent.

**Fix (partial).** QB is now a small inverter after Q (c_stage MP2/MN2), so the reverse path
holds one inverter and Drr lies above Dff: smean of about +25 ps puts the fast range near the
top of its Charlie curve (S near 0), and the rise/fall balance of the output inverter was set on
the ring itself (parity duty 51% at tt). The fast range is evenly spaced at all four corners
(spread 0.3-4% in the ring bench). The slow range still clusters into two pairs of tokens
(spread 35-50%, lock not reached within the run): with Dch of about 10-30 ps no smean gives
both a period ratio of 1.2 and a slow-range slope much below 0.95. The rows spread_slow,
lock_slow and parity_duty_slow stay pending with their figures; the records of the attempts are
in doc/attempts/spread_slow.md.
