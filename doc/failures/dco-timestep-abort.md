# dco: transients aborted with "Timestep too small" above 1 ps

**Seen:** scratch lumped ring with the kit INVx1 and BUFx4 tap loads, ff, top code: maximum step
2 ps aborted at 0.30 ns ("trouble with node xbias.n1", time step 2.5e-24); at tt, 2.5 ps, 3 ps and
4 ps aborted at other codes. Gear, xmu, gmin, vntol and a capacitor on n1 moved the abort time
or not at all; the same deck without the kit loads ran.

**Cause:** the kit cells' extracted networks (milliohm resistors into attofarad nodes) next to
BSIM-CMG devices: with steps above 1 ps the Newton iteration fails to converge at some edges and
the step collapses (knowledge, "ASAP7 may need a time step of 1 ps or less"). The node named is
only the one with the largest error.

**Fix:** every DCO transient runs at a 1 ps maximum step (no abort in any run since). The 0.2 pF
on the bias core's n1 stayed: it damps the core's own loop.

**Second pass (4 x 8 DCO, kit cells from the CDL view, no uic):** trap at a 5 ps largest step
aborted at tt at 0.675 ns (top code, "trouble with node xbias.n1"); at 4 ps the sweep ran at tt
and ss but aborted at ff 33 ps after the ring's kick (top code, about 12 GHz there), with gear as
with trap and with itl4 = 100; a softer kick (a held at 0.2 V) moved the abort to 0.42 ns. At 3 ps
the whole ff sweep ran, and at 0.5 ps the first 60 ps did. A Newton failure at a fast edge, which
the step cut cannot get past; the node named is again only the one with the largest error.
A lower half of the range run on its own at 6 ps (below 5 GHz at ff) aborted at ff 76 ps after
its kick and, started finely, at 0.71 ns; at 4 ps at 77 ps. The closed-loop deck's form, the DCO
with bias at the 6 GHz preset and `.tran 1p 10n 0 5p` without uic (run dco_start, tt), aborted at
1.52 ns with trap and at 1.93 ns with gear (maxord 2), and at 2.49 ns with the bias block replaced
by a resistor and a capacitor: the ring's own edges, not the bias core.
**Fix:** every DCO transient takes a 3 ps largest step (the sweep at tt, ss and ff; dco_start at
tt for 10 ns: first edge at 0.13 ns, 6.01 GHz, 14 s of CPU a ns). A deck holding this DCO needs
3 ps or less.
