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
