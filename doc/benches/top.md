# Whole-circuit benches: `top` (fast range) and `top_slow` (slow range)

Decks `benches/top.sp` (RANGE = 1) and `benches/top_slow.sp` (RANGE = 0) set the RANGE pin's level
and include the common body `benches/top_body.inc`; one post script, `measure/top.tcl`. The two
ranges are two benches so that they run side by side.

**Circuit.** `trng_top` (ring, sampler, XOR tree, output buffer, all transistors), OUT into 2 pF.
CLK is 100 MHz with 100 ps edges through 50 ohm, rising 50% points at 7 ns + k 10 ns; RST and RANGE
come through 50 ohm with 100 ps edges. RST (active high) is high from the start and falls at 5 ns;
RANGE is static. The run ends at 2,032 ns.

**Data.** `top.dat`: `time vdd rst clk range q0..q12 x out`; `top_d.dat`: `time vdd ckd p0..p12`
(ckd is the sampler's clock net into the 13 flip-flops, p0..p12 the ring phases).

**Figures.**

| figure | definition |
|---|---|
| power_mw | mean VDD current over 37 .. 2,027 ns times VDD (printed by the deck) |
| settle_worst_pct | the 200 rising CLK edges from release + 30 ns are taken; at each edge + 3 ns, the largest distance of q0..q12, x or out from its nearer rail, over vdd |
| function_errors | edges where out differs from the XOR of the 13 q (digitised at vdd / 2), plus each of q0..q12, x, out that never shows both levels in the 200 samples |
| x_errors | edges where x differs from the XOR of the 13 q |
| out_duty_fast_pct / out_duty_slow_pct | share of the 200 samples where out is 1; the name follows the RANGE pin's level over the measured edges (it must not change) |
| d_clk_min_ps | closest approach of any phase edge (50% crossing of p0..p12, either direction) to a rising 50% crossing of ckd, over the measured window (first edge - 5 ns to the last edge): a noiseless run passes or fails settle on this walk |
| ring_freq_mhz | 1 / (2 x mean interval of p12's events) over the same window, printed beside power_mw |
| edges | 200 |

Fewer than 200 edges, data that end before the last edge + 3 ns, a RANGE level that changes, a
phase with fewer than two edges in the window, or a missing or garbled file, is an error (exit 1).
