# logic: the kit buffer cell does not start under ngspice's default solver

**Failure.** The co-simulation proof deck (kit BUFx2_ASAP7_75t_L cells as drivers and loads)
sat for ten minutes at 5 ps of simulated time. A deck with one BUFx2 and a PULSE through 100 ohm
showed why: dynamic gmin, true gmin and source stepping all failed, and the transient crawled
(3 ns not reached in 5 minutes).

**Cause.** The kit's cell views carry their extracted parasitics (PM_* subcircuits) with
resistors down to 0.03 ohm next to sub-aF capacitors. ngspice's default Sparse 1.3 solver does
not get an operating point through that matrix.

**Fix.** `.options klu` (ngspice 45 is built with KLU): the same one-buffer deck finds its
operating point at once and runs 3 ns in 0.7 s. Any deck that carries kit cells needs it (KLU
is not for .noise: knowledge, "ngspice 45 with ASAP7").

**Run.** One-buffer deck (a working deck, not kept), with and without `klu`, tt, 0.7 V.
