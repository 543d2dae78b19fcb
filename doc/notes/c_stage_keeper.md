# c_stage: a keeper as strong as the pull-up stack stalled the ring

**Failure.** The first c_stage (3-high stacks of pfet 1.0 / nfet 0.6 um with the SET and CLR cut
devices, keeper 0.42/1.0 um both sides) ran the 13-stage ring at about 250 MHz at tt, with
intervals between 700 ps and 5 ns at the last stage (scratch ring deck, schematic).

**Cause.** The keeper's nfet (0.42/1.0) sinks about 50 uA at vds = vdd/2, while the 3-high pfet
stack (cut, RB, F) sources about 87 uA: each rising edge of the core node fought a keeper of
more than half the stack's strength. The pfet keeper against the nfet stack was 11 uA of 124 uA,
so the two edges were also far apart.

**Fix.** Keeper nfet L = 3 um (about 17 uA) and pfet L = 0.7 um (about 16 uA), a sixth of the stack
each; pull-up stack widened (cut 2.5, RB 1.5, F 3 um). The cut devices sit at the rail ends,
where their static resistance costs least.
