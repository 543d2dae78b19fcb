Design review
=============

Findings from the review of the plan, with the fix taken and the test or run that covers each.
"Not built yet" means the part that would carry the test does not exist; its row is on
signoff/pending. Ring, top, stage, sampler and model figures are from the whole CI run at af26277
(the same as at 958ce65 but for the model's) on the drawn ring (extracted c_stage and str_ring, the other blocks' schematics) unless stated;
figures of earlier runs say schematic. DR18 to DR22 (revision 3) take their figures from run G, the
whole CI run at 3fe0532 on the revision-3 stage, which run K, the whole CI run at 14640fd (README),
repeats for every ring, top, stage, sampler and preset figure quoted; DR21's CPU figures name both.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Slow range at Charlie slope S near 0.9: a rise/fall difference eps gives an interval
       alternation of 2 eps / ((1 - S) T); 10 ps on 150 ps gives 19% spread
     - blocks spread_slow, lock_slow
     - The plan's operating point (Dch/Dmean 0.45-0.55) is out of reach for this C-element
       (0.05-0.19 measured, doc/notes/charlie_parameter.md). Output inverter rise/fall balanced
       on the ring (parity duty 51% at tt). Slow range centred by revision 2 (DR13): evenly
       spaced at every corner, on the schematic and on the drawn ring
     - ring bench prints high and low times; stage bench prints risefall_ps; rows spread_slow
       (met at every corner on the drawn ring, 8.60% at ss_cold at worst) and lock_slow (34 of
       40 samples lock: pending)
   * - DR2
     - A transmission-gate flip-flop input adds load to a ring node only while CLK is low: the
       period steps every 5 ns and a model fitted at either level is off
     - blocks spread rows
     - tg_dff has a minimum inverter on D: one constant gate load
     - ring bench prints clkstep_fast_pct and clkstep_slow_pct (interval with CLK high against
       CLK low); the stage bench loads each Q with a tg_dff
   * - DR3
     - Q = C(F, not R) with only Q out needs an inverter in the reverse path; Drr exceeds Dff
       and the fast range drifts toward bubble-limited
     - margin of period_ratio
     - Revised after measurement: with the Charlie parameter this cell reaches, the reverse path
       from the core node (no inverter) put Dff - Drr at 0.3-0.8 Dmean and the fast range at
       S of about 0.9 (48% spread). c_stage now exports QB from a small inverter after Q, so
       Drr is about 50 ps above Dff: fast range near the top of its curve; period ratio
       1.44 at tt
     - stage bench prints dff_ps, drr_ps, charlie_ps; period_ratio at every corner
   * - DR4
     - Charlie window of the plan too narrow to hold over corners; slowest spacing mode decays
       with tau of about 67 Dmean
     - margin of period_ratio, lock_slow
     - Targets moved by the plan to Dch/Dmean 0.45-0.55; not reached (see DR1)
     - stage bench prints charlie_ratio at every corner; lock rows with 20 samples at ss_cold and
       ss_hot (lock_slow pending)
   * - DR5
     - Top bench of 660 transistors over 2.03 us exceeds a 30-minute run
     - blocks by time-out
     - top bench minutes = 90 (the drawn ring's extracted netlist is larger than its
       schematic), time step limited to 20 ps (10 ps on the ring bench); faults on the ring,
       model and health benches, none on the top benches
     - CI wall time and the top bench time per corner are recorded in each closing note; top
       rows at every corner
   * - DR6
     - Settling at ss_cold with select inverters in the XOR tree: 2.85 ns of 3 ns
     - blocks settle
     - tg_dff gives Q and QB; dual-rail tg_xor with no select inverters; out_buffer tapered
       x4; the parity register fallback is not used
     - settle row at every corner (top bench), X measured beside Q and OUT
   * - DR7
     - An inverter on R in every stage: 39 switching nodes, 3.2 mW at 1.3 GHz
     - blocks power_fast
     - The reverse-path inverter is back (DR3, revised), small (0.55/0.42 um); the fast range
       runs at about 950 MHz at tt on the schematic, 604 MHz on the drawn ring
     - power_fast at tt (top bench): 2.45 mW on the drawn ring
   * - DR8
     - Cutoffs set from the typical claim make a healthy part fail at ss_cold
     - breaks the false-alarm rate
     - Claim = minimum over corners and samples, halved; K and cutoffs from a committed script
     - measure/claim.tcl writes rtl/health_params.svh from the model bench's rows at the four
       corners, its 20 mismatch samples at tt (measure/samples.tcl) and the sampled OUT duty of
       both ranges, all on the drawn ring: tt sample 5's slow range sets the claim (0.0290 bits a
       test sample at K = 2000, RCT 690, APT 1022 of 1024); the health bench runs streams at tt's
       and ss_cold's parameters in both ranges with no FAIL (doc/notes/health_claim.md, section 3).
       On the revision-3 ring (run K's model and top rows, no mismatch samples) the script gives
       0.0221 bits, RCT 907 and an APT cutoff of 1024 of 1024, with which the health bench counts
       2 failed checks; the committed files keep the revision-2 ring's figures and the claim is
       pending (section 4)
   * - DR9
     - Start-up window of 1024 K clocks in an event model is too slow for CI; 1 ps precision
       rounds each firing by as much as the jitter
     - CI time, entropy claim
     - Decimated phase form of the model; 1 fs precision
     - model/str_model.sv (timescale 1ps/1fs, both forms); the model bench compares them over
       10^4 clocks at every corner (own rows model_forms_sigma_* and model_forms_duty_*; run K:
       rms ratio 0.9975, duty differences at most 0.89 points); the health bench runs on the
       decimated form, 30-50 s in CI
   * - DR10
     - Noise bench at the switching threshold with the keeper closed is a regenerative point
     - jitter estimate
     - Keeper loop opened at DC in the noise bench
     - model bench, step f (benches/model_noise.sp): the keeper's gates on their own port held at
       vdd/2 by a bench source, its devices' noise kept, F and RB bisected until Q sits at vdd/2;
       prints sigma_stage_fs (an estimate) with the bias point at every corner
   * - DR11
     - RANGE changing as RST falls can leave a mixed preset (8 tokens)
     - mode change
     - RANGE stable 2 ns either side of RST falling, stated at the pins
     - ring bench case outside CI, once, at tt: RANGE rising from 0 to 1 with the same 100 ps edge
       as RST falling (both at 4.95 ns) left the slow preset, 4 tokens, which the ring kept to
       the end of the run (scratch copy of benches/ring.sp, schematic). Other instants in the
       window and other corners were not run
   * - DR12
     - Both token counts are even, so rising edges take the even T/26 slots and falling edges
       the odd ones: a high time of (T/2)(1 + x) holds the parity at one value for 0.5 + 6.5 x
       of the time. Spread and function rows can pass while the raw bit is biased or stuck and
       the start-up test fails a healthy part
     - biases OUT, breaks the health test
     - Budgeted in revision 2 (DR15): the sampler's capture offset is now within 3.2 ps at tt
       (sampler bench, schematic; it was about 31 ps). The ring's own parity duty drifts with
       temperature (17.8-60.6% fast, 3.7-94.6% slow over the corners on the drawn ring; 12.7-69.0%
       and 12.4-99.9% on the schematic): open,
       doc/attempts/parity_duty.md. The model carries the stage's rise/fall difference and the
       capture offset delta; the claim is capped by the measured bias of OUT in both ranges
       (0.160 bits at 89.5%, slow range at ss_cold, on the schematic; the drawn ring's 95% at
       ff_cold would cap it at 0.074 bits)
     - project rows parity_duty_fast and parity_duty_slow (ring bench, 40-60%); rows
       out_duty_fast and out_duty_slow on the sampled duty over 200 cycles (top and top_slow
       benches)
   * - DR13
     - Revision 2. Dch measured at 11 ps (0.045 Dmean); the slow range is token-limited
       (Dff/NT = 55 ps against Drr/NB = 30 ps at tt), Charlie slope S = 0.998: tokens pair up,
       40-46% spread, never locked
     - blocks spread_slow, lock_slow
     - c_stage gains SLOW: the reverse path (core node N to X to QB, two inverters) takes
       MOS capacitors through transmission gates in the slow range, so that each range sits
       near the top of its Charlie curve (Drr/Dff near 9/4 slow, 7/6 fast), aimed above
       centre. MOS capacitors track the stage's delay over corners
       (doc/notes/c_stage_slow.md)
     - stage bench prints dff_ps, drr_fast_ps, drr_slow_ps, charlie_ps and the slopes of both
       ranges at every corner, own rows slope_fast and slope_slow (0.1-0.6); spread_slow and
       lock_slow at every corner and in 20 samples at each slow corner
   * - DR14
     - Revision 2. SLOW taken straight from RANGE: a host that drops RANGE while the fast ring
       runs gives 6 tokens with the slow reverse path (15-17% spread), and the opposite change
       the first cut's clustering
     - breaks the RANGE pin in use
     - str_ring holds RANGE in a static latch, transparent while RST is high; the preset decode
       and SLOW (buffered to the 13 stages) come from the latch
     - ring bench flips each RANGE pin 10 ns after release, so spread, period and lock rows
       cover the latch at every corner and in every mismatch sample
   * - DR15
     - Revision 2. The bias budget gave all its points to the sampler; the ring's own
       alternation moves the sampled duty by 6.5 (hi - lo)/T, and no figure bounded the slowed
       reverse path's rise/fall
     - breaks the raw bit's bias and the entropy claim
     - duty = 0.5 + (13 delta - 6.5 (hi - lo))/T, split between ring and sampler; N-driven
       and P-driven transitions paired in each edge of the forward path (core against output
       inverter) and of the slowed reverse path (N to X against X to QB); the reverse path's
       rise/fall is a stage bench figure; both ranges run through the whole circuit
     - top and top_slow benches print out_duty_fast_pct and out_duty_slow_pct at every corner
       (own rows 35-65%, 40-60% at tt); sampler bench prints delta_ps; stage bench prints the
       stage's and the reverse path's rise/fall
   * - DR16
     - Revision 2. At tau = 330-350 ps (ss_cold) the calibrated late window gives about 1.5e-3
       late samples a sample; a parity register would help OUT only, while settle also judges
       Q and X
     - settle at ss_cold rests on a noiseless phase walk
     - tg_dff's master loop in the kit's 1.8 V low-Vt devices; window and tau fitted from a
       sampler sweep
     - sampler bench prints tau_ps and window_fs at every corner (own row on tau, at most
       100 ps); top and top_slow benches print d_clk_min_ps beside settle_worst_pct
   * - DR17
     - Revision 2. 2.07 pJ a ring period plus 0.45 mW gives 2.50 mW with the fast range
       re-centred and 2.73 mW at 1.1 GHz; a slowing branch with a gate on Q adds 5.6 fF a
       stage
     - power_fast at the top of the window
     - budget 2.7 mW at tt, fast range at or below 1.0 GHz at tt; the slowing capacitors hang
       behind switches that are off in the fast range, and the reverse path takes its input
       from N, so Q carries no more gate than in the first cut
     - power_fast at tt; top bench prints power_mw beside ring_freq_mhz
   * - DR18
     - Revision 3. The power budget used the first cut's energy a period; the drawn ring takes
       3.31 pJ, and the revision-3 stage adds switched gate while running faster: about
       3.1-3.45 mW at tt
     - blocks power_fast
     - budget rebuilt from the drawn energy: fast range at 450-550 MHz at tt, at least 330 MHz at
       the slowest corner, the speed spent on narrower devices; sized on the extracted stage
       (the schematic sizing ran at 405 MHz once drawn: doc/notes/c_stage_rev3_sizing.md)
     - stage bench prints energy_pj and ring_power_uw (0.284 pJ a stage and a period at tt, 1.99 mW for the ring at its stage-bench period of 1,859 ps); power_fast at tt in the top
       bench (2.85 mW at tt in run G: the 3 mW row met, the 2.7 mW budget missed by 0.15 mW) beside the ring's 548 MHz at tt and 350 MHz at ss_hot (ring bench)
   * - DR19
     - Revision 3. Reset by series cuts makes every output 2-high (rise/fall +10 to +43 ps over
       the corners); force devices on N load the very node whose edges are balanced; the
       variants were measured without reset devices
     - blocks the duty rows and lock_slow
     - force devices on N in every stage (SET: nfet 1.44 um against the low-Vt pfet stack;
       CLR: low-Vt pfet 4.8 um in two fingers against the nfet stack), sized for the harder
       fight; every drift figure taken with them in place (the stage bench simulates the
       drawn cell)
     - preset bench (own row preset_from_any_state at ss_cold: N, X and QB of all 13 stages
       started opposite their presets, slow range, RST 5 ns): 0 errors at ss_cold on the drawn ring, 39 of 39 nodes started opposite, 4 tokens and the reference ring's period; it prints
       reset_ring_ua, fight_set_ua and fight_clr_ua (run G at ss_cold: 747 uA for the ring while RST holds, 127 uA a SET fight, 244 uA a CLR fight)
   * - DR20
     - Revision 3. A fixed rise/fall bound gives a parity duty of 70-76% at ff_cold; the
       ring/sampler split overflows at tt; the sampler's +19 ps at ss_hot
     - blocks the parity and out duty rows; bounds the entropy claim
     - target is the ring's parity duty; the stage bench prints the duty its fit predicts for
       each range; the flop's D-input inverter pfet low-Vt (L 0.35), with MN0 and MN0B sized
       against the ss-to-ff spread
     - stage bench's parity_duty_pred_fast_pct / _slow_pct (fast: 51.8% predicted against 43.4%
       on the ring at tt, 32.7% against 31.9% at ff_cold; the slow one does not follow the ring,
       doc/notes/c_stage_rev3_sizing.md); ring rows
       parity_duty_fast/slow (fast 31.9-51.9%, below 40% at ff_cold only; slow 16.7-44.8%: both pending); top rows out_duty (fast 51.5-73%, slow 25-52.5%: pending); sampler delta rows,
       which held -4.49 ps tt, +2.39 ss_cold, +1.38 ss_hot, -3.84 ff_cold while the bench's flop
       always held the phase's old level. Run K's top and top_slow waveforms read back at the
       clock edges show the flops of the whole circuit resolving near edges towards 1, about
       -15 to -47 ps as an offset; the cause is the level a flop holds from the clock before
       (rising balance point 19-49 ps later with the new level held). The sampler bench now
       holds either level and takes the worst pairing: -31.5 tt, -41.7 ss_cold, -47.9 ss_hot,
       -22.6 ff_cold (sampler bench with the deck and measurement of 244c053; all four rows pending; flop
       attempts T1-T3 in doc/attempts/sampler_delta.md). OUT runs 7.5-21 points above the ring's
       parity duty (doc/notes/out_duty_sampling.md; open)
   * - DR21
     - Revision 3. CI near 110 minutes on 8 cores; step or tolerance changes would touch
       ps-level figures
     - blocks landing
     - no step or tolerance changed: every change tried failed the criterion or saved nothing
       (doc/notes/ci_time.md: the ring deck at 15 or 20 ps moves ss_cold sample 3's slow spread
       by 0.21 point, with or without tighter trtol or reltol; the top deck at 30 ps moves the
       slow range's hi - lo by 1.08 ps at ff_cold and costs more CPU there; abstol, reltol, vntol,
       gear and bypass leave ngspice's 4.3 iterations a time point); the str_ring configuration's
       ring row on the fast ring alone (release + 70 ns); the entropy ring bench stays at
       release + 90 ns, which the revision-3 slow range needs for 20 window intervals at ss_hot
       (doc/benches/ring.md); ngspice's CPU record at the end of the long decks (make cputime);
       the model bench's ring and sampler decks run beside its stage fits (three cores a
       corner), its ring deck to 95 ns as the ring bench's; the one-stage fault aimed at
       model_fast_tt (one model run, not four); the measurement tests run beside the signoff
       runs
     - the whole CI run's wall time and CPU-s a bench (run G: 3,558 s wall on 8 cores; ngspice CPU-s: ring 8,092 in 44 runs, top 4,703 and top_slow 4,371 in 4 runs each, ripple 521, the fault's ring reruns 1,039; the model bench stopped early in that run). Run K (14640fd, a machine 2.2-2.5 times slower a run than run G's, 8 cores): 7,875 s wall, over the 90-minute budget and over 120 minutes; ngspice CPU-s: ring 17,972 in 44 runs (408 a run), top 11,730 and top_slow 10,495 in 4 runs each (up to 3,577 s a run, ff_cold), ripple 1,212; the model bench, now whole, 1,680-1,943 s of steps a corner in the spec phase, its ring deck (811-960 s) beside the stage, cadence and sampler decks (806-954 s), and 882-1,115 s a corner under the fault; spec phase 6,761 s, faults 1,104 s (the model fault two corners at a time). The spec phase's path is the ring's 44 runs (dispatched first, about 40 minutes) and then the top_slow runs (started 65 minutes in, the ff_cold one ending at 113 minutes). Run L (6ef44f3, the machine of run K, 8 cores): 6,639 s wall, inside CI's 120 minutes; spec phase 6,263 s, faults 370 s (the model fault one run at tt, 362 s); ngspice CPU-s: ring 16,725 in 44 runs (380 a run, at most 456), top 10,480 and top_slow 9,641 in 4 runs each (at most 3,123 s, top at ff_cold), ripple 1,047; str_ring.toml's ring 601 in 4 runs; the model bench 732-839 s wall a corner on three processes; stage 197-221 s, sampler 142-193 s, preset 179 s wall a run; top_slow started 56-59 minutes in, its ff_cold run ending the spec phase (doc/notes/ci_time.md); CI within 90 minutes on 8 cores of that machine not met. Run M (be5f739, the lock's order with top_slow first and the lock rows in the lock bench at 20 ps, DR23; 8 cores): 3,905 s wall, spec phase 3,617 s, faults 283 s; ngspice CPU-s: top 8,363, top_slow 7,719, lock 5,634 in 40 runs, ring 1,386 in 4, ripple 521; inside the 90-minute budget
   * - DR22
     - Revision 3. Drawing lowered the revision-2 fast slope from 0.179 to 0.103 at ss_cold;
       the low-Vt stage starts at 0.075 on the schematic
     - blocks lock_fast at ss_cold
     - reverse path sized on the extracted stage (stage bench simulates the drawn cell with the
       drawn-wire estimates): reverse inverters 0.67 um with nfets at L 0.55
     - stage_slope_fast on the extracted stage (0.231 at ss_cold, 0.231-0.315 over the corners); lock_fast with 20 samples at ss_cold
       and ss_hot (0 ns in all 40 samples of the extracted ring in run K; in run M the lock bench
       runs them on the schematic ring: 0 ns in all 40)
   * - DR23
     - Revision 4. A lock bench run to release + 50 ns holds 7-9 slow intervals after the
       30 ns mark, and measure/ring.tcl stops below 20: all 40 runs would fail both lock rows
     - breaks two locked, met rows
     - the lock bench (measure/lock.tcl, doc/benches/lock.md) runs the ring bench's deck to
       release + 90 ns at TMAX 20 ps, on the schematic ring that the specification names; the
       project's settle_slow and function_slow rows went with the commit that copied the lock
     - the 40 samples at 20 ps against the same deck at 10 ps (one-off runs of the deck): every
       verdict kept, lock times within 1.2 ps (0.2 ns allowed), spreads within 0.05 point,
       the slow range's high - low within 0.53 ps; lock_fast and lock_slow in the whole run
   * - DR24
     - Revision 4. The health bench clocks every stream through 1,024 K + 2K clocks: at
       K = 2^15 in both ranges about 20 minutes, rerun whole by the RCT fault
     - breaks the CI budget
     - prescaler apart from the test core; the bench drives the core one test sample a clock
     - not built yet: K is still 2,000 in one range (health_claim_rev3 on signoff/pending)
   * - DR25
     - Revision 4. The flop rules repeated measured failures (a slave buffer, enable devices
       beside the keeper's output, MPT1 sized across zero at one corner only)
     - blocks the sampler rows and the drawn IP
     - keeper without floating nodes and slave through its own buffer, the N/P gap set by
       sizing; judged on the held-level sampler bench at four corners before drawing
     - not built yet: the committed flop stands (sampler_delta rows on signoff/pending)
   * - DR26
     - Revision 4. The claim's 20 mismatch samples at tt were said to come from one whole run,
       but no row runs the model at samples; the slow range needs 2^18 for 0.2 bits
     - misstates the slow claim and cutoffs
     - the samples a recorded make target read and named by measure/claim.tcl; the slow range
       at K = 2^15 with a claim near 0.08 bits
     - not built yet (health_claim_rev3 on signoff/pending)
   * - DR27
     - Revision 4. With flop i beside stage i, the space between the flop rows is the ring: an
       XOR tree there adds 45-50% to each crossing wire and couples the clock into the ring
     - breaks the equal-wire rule or the ring's intervals
     - XOR tree at the ring's far end from the control cell; the clock split there into two
       equal row spines; no top-level wire over the ring
     - not built yet: only str_ring and c_stage are drawn
   * - M1
     - Measured, not a review finding. Schematic lock under mismatch: P12's high - low sigma is
       2.4% of the slow period at ss_cold, so never locking (10%) is 3.9 sigma away; the tail
       is longer than a normal one's, so this is no failure rate
     - thin lock margin
     - not fixed: attempts 7-10, doc/attempts/lock_slow.md
     - lock_slow_margin, lock_fast_margin (pending)
