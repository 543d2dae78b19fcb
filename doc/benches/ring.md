# Ring bench (`benches/ring.sp`, `measure/ring.tcl`)

Run: `signoff sim signoff/entropy.toml ring --corner C --samples 0` at the four corners (rows
spread_fast, spread_slow, freq_fast, period_ratio, parity_duty_fast, parity_duty_slow). The lock
rows run this deck on the schematic ring at the mismatch samples, at TMAX 20 ps, in the lock
bench (doc/benches/lock.md).

## Circuit
Two `str_ring` (`spice/str_ring.sp`), one held at RANGE = 1 (fast) and one at RANGE = 0 (slow)
through reset, each loaded by its own `sampler` (`spice/sampler.sp`) clocked at 100 MHz. Each
flip-flop output (Q and QB) carries 5 fF, standing in for the XOR-tree input that loads it in the
whole circuit (top bench). RST, RANGE and CLK come through 50 ohm with 100 ps edges.

| time | event |
|---|---|
| 0 | RST high (every stage forced to its preset; the RANGE latch transparent) |
| 2 ns | first rising CLK edge (period 10 ns) |
| 5 ns | RST falls: release (the latch closes) |
| 15 ns | each RANGE pin flips (fast ring's to 0, slow ring's to 1): the latch must hold, so neither the tokens nor the reverse delay move |
| 95 ns | end (release + 90 ns) |

The run length is set by the slow range at its slowest corner: the window (below) needs 20 intervals
of `p12` from release + 30 ns, and the revision-3 slow ring's interval is about 2.5 ns at ss_hot
(schematic ring: 16 intervals by release + 70 ns, `signoff sim signoff/entropy.toml ring --corner
ss_hot --schematic --samples 0`), so the deck runs to release + 90 ns. `benches/ring_fast.sp` (bench
`ring` of `signoff/str_ring.toml`, post `measure/ring.tcl -fast`) is the fast half alone, with the
same sources and loads, run to release + 70 ns; its window holds some 40 intervals at ss_hot. No
step or tolerance was changed (DR21).

The deck writes `ring_fast.dat` and `ring_slow.dat`, each with the columns
`time vdd rst clk p0 .. p12` (linearised, 10 ps).

## Measurement (`measure/ring.tcl`)
50% is half of the `vdd` column at the same instant.

| step | definition |
|---|---|
| release | the falling 50% crossing of `rst` (active high); a second crossing is an error |
| events | every 50% crossing of `p12` after release; intervals are successive events |
| window | the intervals starting at or after release + 30 ns (at least 20) |
| mean | mean window interval; period = 2 x mean |
| spread | max \|interval - mean\| / mean over the window |
| lock | end of the last interval after release that is more than 10% from the mean, less release (0 if none) |
| high / low | mean window interval starting at a rising / falling crossing of `p12` |
| hilo | (high - low) / period: the phase's high/low alternation, which is the spread where it dominates (the lock bench's margin rows hold its sigma over the mismatch samples) |
| clkstep | (mean window interval whose midpoint sees `clk` high - the same with `clk` low) / mean |
| parity | share of the time from release + 30 ns to the last sample for which the XOR of the 13 phases, each digitised at 50%, is 1, from the crossing times of all phases |

Figures: `freq_fast_mhz`, `period_fast_ps`, `period_slow_ps`, `period_ratio`, `spread_fast_pct`,
`spread_slow_pct`, `lock_fast_ns`, `lock_slow_ns`, `high_fast_ps`, `low_fast_ps`, `high_slow_ps`,
`low_slow_ps`, `clkstep_fast_pct`, `clkstep_slow_pct`, `parity_duty_fast_pct`,
`parity_duty_slow_pct`, `hilo_fast_pct`, `hilo_slow_pct`.

A ring with fewer than 20 window intervals, or with no `p12` event in the last two mean intervals of
the data (stopped), is an error; so is a missing or garbled file or column.

The reset case with N, X and QB of every stage started opposite their presets (slow range,
ss_cold, RST at its 5 ns minimum) is a deck of its own: doc/benches/preset.md.

Tests: `measure/tests/ring.test`.
