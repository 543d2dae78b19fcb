# ripple bench (stretch row `ripple`)

Deck `benches/ripple.sp`, post script `measure/ripple.tcl`.

**Circuit.** The self-timed ring in its fast range (`str_ring`, RANGE = 1, its 13 phases loaded by
a sampler bank clocked at 100 MHz, on the same supply) and the five-stage inverter ring `ref_iro5`
(driving one minimum inverter), each fed from its own 1.8 V supply with 50 mVpp at 20 MHz through
1 ohm. RST releases the ring and EN starts the inverter ring at the same instant (5 ns); the run
covers 30 ns of lock and then two ripple periods.

**Data.** `ripple.dat`, columns `time rst vstr viro p12 y`: p12 is the last phase of the ring fed
from vstr, y the output of the inverter ring fed from viro.

**Figures.** release is the falling crossing of rst through vstr / 2. The periods of each ring are
the differences of its successive rising crossings through half of its own supply, from release +
30 ns to the end (at least 10).

| figure | definition |
|---|---|
| spread_str_pct, spread_iro_pct | 100 x max \|P - mean\| / mean of each ring's periods |
| freq_str_mhz, freq_iro_mhz | 1 / mean period |
| spread_ratio | spread_str_pct / spread_iro_pct (the stretch row: at most 1) |

A ring with fewer than 10 periods, or with no rising edge in the last two mean periods of the data
(stopped), is an error, and so is an inverter-ring spread of zero (below 1e-4 %, the resolution of
7-digit data).
