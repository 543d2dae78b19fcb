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

**Not yet done.** A sweep sized from the cadence's own fit (a first short run, then the sweep), or
the cadence fit's span judged against the static Dch; both change the model's parameters, which
model_fast and model_slow then have to meet again on all four corners.
