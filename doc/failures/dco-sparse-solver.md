# dco: the full DCO deck stalled under the default solver and its .ic operating point failed

**Seen:** first full-DCO deck (3,700 devices with bias, kit control buffers and loads), tt:
with `.ic` and an operating point, gmin and source stepping failed after 9 minutes; with `uic`,
0.3 ns of transient had not finished after 11 minutes (Sparse 1.3).

**Cause:** Sparse 1.3 on a 10,000-node matrix of many small kit-cell RC nodes; the operating point
of a ring with three phases forced to inconsistent levels is a hard homotopy.

**Fix:** `.options klu` (the same 0.4 ns in 48 s: 120 s per ns at 1 ps, 3.2 iterations a step, 85 %
of it device load) and `uic` with every start-up node given in `.ic`: the ring phases, vdd_dco
near its settled value, vdd itself, and the bias core's nodes from a separate operating point of
the bias block alone (run dco_bias), so that nothing starts from a false state.

**Second pass:** the 4 x 8 DCO's decks run without uic, as the closed-loop deck must: KLU,
`rshunt=1e12`, and one `.ic` that holds phase a at 0 V for the operating point
(doc/failures/dco-op-source-stepping.md); the bias block finds its own state.
