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
