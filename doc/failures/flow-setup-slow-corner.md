# flow: the routed logic misses 250 MHz at the slow corner by 1.29 ns

**Seen:** bench flow (`signoff sim signoff/adpll.toml flow`, 2026-12-21, commit 394c05f): setup
slack -1.286 ns at the slow corner (SS, 0.63 V, 5 % derate), +1.310 ns at the fast one; 134
endpoints fail at SS, total -90.4 ns: the band search's fine target (u_seq.t_q, 26), the
normalisation's accumulator (u_norm.acc_q, 25, and u_norm.u1_q, 12), the filter's integrator
(u_filter.integ, 19), the gains' serial divider (u_gains.u_div.n_q, 17), the modulator
(u_dsm, 20) and the shifter (u_shifter, 15). Row flow_setup fails. Before the tree's repair the
worst was -1.35 ns (timing-driven placement) or -3.4 ns (without it).

**Cause:** the logic, not the flow. The worst path, u_gains.q16 to u_norm.acc_q, is 173 cells
in one ckr cycle, 61 of them full and half adders: products and sums that the RTL computes
combinationally from one register to the next (the fine word from the integrator and the gains,
the band search's target from the counter's error times N times q16, the normalisation's sum of
the fine word). ASAP7's LVT cells at SS and 0.63 V give about 30 ps a stage. The trial of an
earlier logic (12,128 cells after synthesis) met 250 MHz by 70 ps; the present one
has 19,425 after synthesis.

**Fix:** in the RTL. The long sums split at registers that take next-cycle values (the band
search's thresholds, the line's q16 at two N, the normalisation's products, the gains'
constants; doc/failures/logic-rework-flow-and-ff-stops.md), then the arithmetic shared on Booth
multipliers (rtl/bmul.sv), with the logic's outputs identical at every ckr edge over the logic
bench's cases: bench flow (2026-12-21, the rework with the shared multipliers) read setup
+0.512 ns at the slow corner and +1.054 ns at the fast one, with no setup repair after the tree,
17,293 cells and 2,043 um2.
