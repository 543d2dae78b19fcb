Design review
=============

Findings from the review of the plan, with the fix taken and the test or run that covers each.
"Not built yet" means the part that would carry the test does not exist; its row is on
signoff/pending. Figures are from the schematic (estimated wire loads) unless stated.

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
       on the ring (parity duty 51% at tt). Slow range still clusters: open
     - ring bench prints high and low times; stage bench prints risefall_ps; rows spread_slow,
       lock_slow at every corner and under mismatch (pending)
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
     - top bench minutes = 60, time step limited to 20 ps (10 ps on the ring bench); faults
       only on the ring bench (4 runs)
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
       runs at about 950 MHz at tt
     - power_fast at tt (top bench)
   * - DR8
     - Cutoffs set from the typical claim make a healthy part fail at ss_cold
     - breaks the false-alarm rate
     - Claim = minimum over corners and samples, halved; K and cutoffs from a committed script
     - not built yet (model, health test)
   * - DR9
     - Start-up window of 1024 K clocks in an event model is too slow for CI; 1 ps precision
       rounds each firing by as much as the jitter
     - CI time, entropy claim
     - Decimated phase form of the model; 1 fs precision
     - not built yet (model)
   * - DR10
     - Noise bench at the switching threshold with the keeper closed is a regenerative point
     - jitter estimate
     - Keeper loop opened at DC in the noise bench
     - not built yet (model bench)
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
     - Rise/fall balance of c_stage set on the ring (tt: high 520.5 ps, low 518.7 ps, parity
       duty 51.2%). Over corners the ring's duty is 36.3-72.2% in the fast range: open. The
       sampled parity is worse, 11-30% over the corners, from the flip-flops' capture offset
       between rising and falling phases: open, not yet budgeted. The model, the entropy claim
       and the cutoffs must carry the measured offset (model not built yet)
     - project rows parity_duty_fast and parity_duty_slow (ring bench, 40-60%); top bench
       prints out_duty_pct, the sampled duty over 200 cycles
