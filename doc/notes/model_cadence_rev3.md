# The model bench's cadence fit on the revision-3 stage

**Failure.** In the whole CI run at 3fe0532 (README, run G) the model bench stopped at every corner
before the model ran: "model_stage_slow.dat: falling fit undecided" (tt: u spans -56.5 to 612.4 ps,
not beyond smean 270.1 -/+ 2 Dch with Dch 165.7 ps; ss_cold, ss_hot and ff_cold alike, ff_cold on
the rising fit). So model_fast, model_slow and the model's own rows have no value, the planted
fault aimed at model_fast catches nothing, and the health claim could not be regenerated.

**Cause.** measure/model.tcl drives the stage at the ring's cadence with a vernier sweep of the
half-separation over smean -/+ (max(4 Dch, 60) + 80 ps), both taken from the static fit (the stage
bench's deck). On the revision-3 stage, slow range, the fit at the cadence has a Charlie parameter
1.5 to 2 times the static one (tt: 165.7 against 107.4 ps) and a smaller smean (270 against 400
ps), so the sweep ends short of the fit's own smean - 2 Dch.

**Tried.** The sweep at max(5 Dch, 60) + 80 ps (`signoff sim signoff/entropy.toml model --corner
C`, extracted ring, at 1d3e6d3): the fits were decided at tt and ss_hot, but at ss_cold (u -165.8 to
724.9 ps against 323.5 -/+ 430.2) and ff_cold (rising, u up to 365.4 against 374.0) the fitted Dch
grew with the span and the top end fell short instead. Reverted (2842a7d): a wider sweep alone
does not decide the fit.

**Fix.** The Charlie parameter of each polarity is held at the static fit's (a1), as the
specification names it: a stage's own Dch, from the stage bench's deck. The cadence fit gives only
Dmean and smean (`stage::fit_dch`: a grid over smean, then a golden section, Dmean by profile), with
the same decision rule, events beyond smean -/+ 2 Dch on both sides. The sweep spans smean -/+
(max(5 Dch, 60) + 80 ps) and walks up from its bottom end, so that the 3 start-up events that are
left out come from the end with room and the top end is reached.

Figures of `signoff sim signoff/entropy.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0`
on the tree of this fix (extracted c_stage and str_ring; the whole run named in the README gives
the same): every fit decided at every corner; model_fast 0.58% (tt), 0.05% (ss_cold), 0.85%
(ss_hot), 0.84% (ff_cold); model_slow 1.26%, 3.22%, 1.65%, 0.51% (limit 5%). The static fit
alone would miss the slow range by 7.33%, 3.96%, 6.31% and 7.69%. The forms rows hold (rms ratio
0.9975; duty differences at most 0.89 points).

**Left as it is.** The model's noiseless slow range has high - low of -278 ps at tt against the
ring's -110 ps, so its own parity duty is 2.2-3.6% where the ring's is 16.7-44.8%: the reverse
rise/fall taken from one stage at the cadence does not give the ring's slow alternation. The
entropy figure takes the ring's parity duty (less the capture offset's share), not the model's,
and no row judges the model's duty against the ring's.
