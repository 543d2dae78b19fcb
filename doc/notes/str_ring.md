# str_ring: ports, presets, the RANGE latch and release

`spice/str_ring.sp`, ports `RST RANGE P0..P12 VDD VSS`. Stage i: F = P(i-1), RB = QB(i+1),
mod 13; P(i) = Q(i).

## Presets (Q of stages 0..12 while RST = 1; a token where Q(i) != Q(i+1))
| range | latched RANGE | pattern | tokens |
|---|---|---|---|
| fast | 1 | 1100110011000 | 6 |
| slow | 0 | 1110001110000 | 4 |

Stages 2, 4, 5, 6, 7 and 9 differ between the ranges and take the decoded lines rstf = RST.rl and
rsts = RST.rngn; the others take rstp = RST. All three lines are two gates from the RST pin
(inverter pair, or NAND2 then inverter, with equal drivers), so set stages release together;
cleared stages release one in-cell inverter (CLR -> CLRB) later.

## RANGE latch (design review DR14)
A static latch holds RANGE: a clocked inverter (on while RST = 1) writes rngn = !RANGE, an inverter
gives rl, and a clocked inverter (on while RST = 0) feeds rl back onto rngn. The latch has its own
RST inverter (rstlb), so that the preset lines' drivers carry no extra load. While RST is high the
latch follows RANGE; from RST falling it holds, so a RANGE change while the ring runs moves neither
the tokens (the decode takes rl and rngn) nor the reverse delay (SLOW = !rl, one inverter driving
the SLOW line of all 13 stages, with an estimated 10 fF of wire). RANGE must be stable from RST
rising to 2 ns after RST falls: a change 2 ns before RST falls fails at ss_cold (the ring starts
with 2 tokens, neither range).

The ring bench flips each ring's RANGE pin 10 ns after release (doc/benches/ring.md), so every
spread, period and lock figure is taken with the latch holding against its pin.
