# Lock bench (`measure/lock.tcl`, command; the ring bench's deck)

Run: `signoff sim signoff/entropy.toml lock --corner C --samples 20` at ss_cold and ss_hot (CI runs
it at the 20 mismatch samples of each through the locked rows `lock_fast` and `lock_slow`).

The specification holds lock under mismatch on the schematic. `signoff/entropy.toml` gives c_stage
and str_ring their layout keys, so every deck bench there simulates the drawn ring; this bench is a
command that writes its own deck instead:

| part | where it comes from |
|---|---|
| models, corner, temperature, supply, mismatch sample | `$SIGNOFF_HEADER` (signoff: the kit's models with the mismatch switch on and the sample's seed) |
| tg_dff (the sampler's flop), the bench's one listed cell | `$SIGNOFF_NETLIST` (its schematic: it has no layout) |
| c_stage | `build/xschem/c_stage.spice`, its xschem netlist |
| str_ring, sampler | `spice/str_ring.sp` with its estimated wire loads (the `CW...` capacitors) and `spice/sampler.sp` |
| circuit and stimulus | `benches/ring.sp` (and its `benches/ring_fast.inc`, inlined): both rings, each loaded by its sampler bank with 5 fF on each flop output, RST released at 5 ns, each RANGE pin flipped 10 ns after release, CLK 100 MHz; doc/benches/ring.md |
| step | the ring deck's `.tran 2p 95n 0 10p` with TMAX 20 ps: `.tran 2p 95n 0 20p`; run as long as the ring bench (release + 90 ns), so that the slow range at ss_hot has 20 intervals after the 30 ns mark |

The command fails if `$SIGNOFF_NETLIST` defines c_stage or str_ring (a listed cell would bring its
extraction in), if the ring deck does not hold exactly one `.tran 2p 95n 0 10p` line, if an
include is missing, if ngspice exits non-zero or logs an error, or if `measure/ring.tcl` fails.
It runs one ngspice process (`num_threads=1`) in `$SIGNOFF_DIR`.

## Measurement
`measure/ring.tcl` on the deck's `ring_fast.dat` and `ring_slow.dat`, exactly as the ring bench
(doc/benches/ring.md): lock = end of the last interval of P12 after release that is more than 10%
from the mean of the window (from release + 30 ns), less the release; 0 if none. The bench prints
all of the ring bench's figures; the locked rows judge `lock_fast_ns` and `lock_slow_ns`, and the
project's rows `lock_slow_margin` and `lock_fast_margin` the sigma over the 20 samples of
`hilo_slow_pct` and `hilo_fast_pct`, (high - low) / period of P12, at most 1.67% (signoff/entropy.toml;
doc/notes/lock_margin.md).

Tests: `measure/tests/lock.test` (the deck written from a ring deck, a wrong or doubled step line,
a missing include, a netlist that defines c_stage, the command run outside signoff).
