# xor_tree: first sizing missed the 4-level budget at ss_cold

**Failure.** The first sizing of `tg_xor` (TG N 0.42 / P 0.84 um, output inverters N 0.42 /
P 1.26 um) gave 733 ps from the last Q edge (50%) to X (50%) across the full `xor_tree` at
ss_cold (ss, 1.62 V, -40 C). The budget for the 4 XOR levels is 0.7 ns. All 34 vectors of that
run still gave the right parity.

**Cause.** The slow input is the data pair (A/AB). Its edge reaches the restoring inverter's gate
only through the conducting TG, so each level's inverter drives the next level's A pair: about
10 fF at tt, made up of TG diffusions, the NY node and the next inverter's gate. At ss_cold the
P device gives 103 uA/um in saturation against 355 uA/um for N, a ratio of 3.45. A 1.26 um
pull-up driving that load through a minimum TG set the level delay. The worst path is data-pair
only at every level (Q0 to X), so this edge cannot be avoided by the choice of wiring.

**Fix.** Inverters doubled to N 0.84 / P 2.5 um (P/N 3), TG N raised to 0.65 um with P at 1.26 um.
In the tree, level 3 takes the early Q12 on the data pair and the late N2_2 on the select pair
(B/BB). In a 4-level chain the select path is about 100 ps faster than the data path at ss_cold
(470 against 567 ps).

**Result (schematic, 129 vectors, each Q/QB from an inverter of sky130_fd_sc_hd__inv_1 sizes).**
At ss_cold: Q to X worst 607 ps, Q to OUT within 10% of the rail worst 1152 ps. At tt: Q to X
worst 369 ps, Q to OUT worst 807 ps. There were no parity errors at either corner.

**Power margin.** At tt the supply power is 232 uW for out_buffer and 28 uW for the tree. It was
measured over 100 random vectors in which OUT toggles 46 times. The same buffer driven by a clean
square wave would take about 180 uW at that toggle rate. The remaining ~50 uW is from hazards at
X: Q12 enters at level 3, and the data and select paths differ in delay, so X can pulse before
it settles. At exactly 50% toggling the buffer plus tree comes to about 0.28 mW, against the
0.3 mW budget.

# xor_tree: even and odd flip-flops drove unequal loads

**Failure.** In the first cut's `tg_xor`, the data inputs (A, AB) loaded about 10 fF each at tt
and the select inputs (B, BB) 3.4 fF. Every level-1 cell takes an even flop on A and an odd flop
on B, and Q12 enters level 3 on A, so even and odd flops drove loads 3x apart and their
clock-to-Q, which the settle row judges, differed with them.

**Cause.** Both halves of the cell were selected by B: A and AB were the data inputs of both NY
and NYB (two TG diffusions each, and one output inverter's gate through the conducting TG), while
B and BB only reached TG gates.

**Fix.** The NYB half is selected by A instead: NYB = A ? BB : B, which is still A xor B (NY = B ?
A : AB is unchanged). Each of the four inputs is now the data input of one TG and the gates of one
N and one P of the other half, so all inputs carry the same load (about 6.7 fF at tt, an estimate
from the two former loads, not measured) with no device added. The worst path to X is still four
data levels: each output rail is the data path of one pair and the select path of the other, and
a select takes effect only when both of its rails have switched. The wiring of `xor_tree` is
unchanged; its comment on Q12 taking the slower pair no longer applies and was removed.

**Result (schematic, top bench, with the final `tg_dff`).** `signoff sim signoff/entropy.toml top
--corner ss_cold`: settle_worst_pct 0.0048%, function_errors 0, power 1.23 mW. At tt: settle
0.0067%, function_errors 0, power 2.60 mW. The tree was not run on its own with the 129 vectors
of the first cut, and not at ss_hot or ff_cold.
