# TDC bench: no operating point for some mismatch seeds

**Seen.** tdc bench at tt, mismatch slice seed 4 (`tdc_slice_4`): "Transient op failed,
timestep too small"; the log warns of a singular matrix at the internal nodes (#t, #di) of
gate-load dummies (tdc_saload16, tdc_stload and the slice's lumped loads), whose source, drain
and bulk sit on one rail.

**Cause.** Those BSIM-CMG instances leave internal nodes with no conductance once their channel
terminals are shorted; gmin and source stepping then fail when the mismatch tips a latch's
starting point.

**Fix.** Every bench deck runs with `.option rshunt=1e12` (1 Tohm from each node to ground,
0.7 pA at most). Seed 4 then converges and its offset is in the loop.

**Not enough.** Seeds 3 and 7 still found no operating point with rshunt (same bench, tt).
Every mismatch seed now starts its operating point from the nominal slice's (`.nodeset` of every
slice net, read from seed 0 at t = 0).

**Still not enough at ff.** Seed 3 at ff found no operating point from the nodeset either. A
mismatch seed now starts its transient from the nominal slice's operating point (`.ic` of every
slice net, `uic`); the 50 ps before the edges let it settle (seed 3 at ff: reference edge at the
same time to 0.01 ps as the nominal slice).
