# Raw-bit duty: the sign of the bias budget's terms

**Failure.** The decimated phase form, given DUTY = 0.5 + (13 delta - 6.5 (hi - lo))/T as the
architecture's raw-bit bias budget writes it, sampled a duty of 59.4% where the event form sampled
41.3% over the same 10^4 clocks (fast range, tt; slow range 43.7% against 55.9%). Model bench at
tt, schematic parameters.

**Cause.** The parity of the 13 phases is 1 in the slots that follow a rising phase edge: in both
presets the count of high phases alternates between 6 and 7. A longer high time therefore widens
the 1-slots, and a rising edge seen delta late narrows them, so

    duty = 0.5 - (13 delta - 6.5 (hi - lo)) / T,

the opposite sign. The ring confirms it: at tt its P12 is high 23.0 ps less than low
(hi - lo = -23.0 ps at T = 1110.5 ps) and its parity duty is 36.5% (`measure/ring.tcl`), which is
0.5 + 6.5 (-23.0)/1110.5; the slow range's +61.7 ps gives 71.2% against 71.2% measured.

**Second failure.** Even with the sign mended, the equation is first-order: at ss_hot the fast
range's offsets exceed a slot (model: hi - lo = -129 ps, delta = 14.0 ps, T = 1762 ps) and it gives
-7.8%, while the event form samples 7.7% (the edges have changed order, and the 1-slots are as
wide as the equation's negative width). The decimated form then sampled 0% against 7.7%.

**Fix.** `measure/model.tcl` gives the decimated form the noiseless event form's own parity duty
(every phase's events, each rising edge seen delta late: proc `parity_duty`) and prints the
equation, with the sign above (proc `duty_eq`), beside it; the two forms then agree within 0.7
points at every corner. The architecture's written form, and any DUTY that another bench derives
from it, needs the same sign and the same limit.
