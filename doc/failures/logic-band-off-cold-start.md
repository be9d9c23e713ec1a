# logic: BAND_OFF during the cold start left the loop at the matrix's top

**Seen.** The logic bench's control writes' sweep: BAND_OFF written anywhere in the cold start's
normalisation or second K_c / K_f point (tt, ss, ff, 0 to 20 updates in): no lock at N = 24
within 40 us in every such case (138 of 828). With BAND_OFF the cold start's step to N = 12 was
taken by realign alone: the DCO stayed near 6 GHz with p = 12, the TDC read +15 throughout, and
the hand-overs walked the matrix to its top (32 units, fine 255).

**Cause.** Realign alone (the fine word preset, no coarse move) pulls in only what the fine row
and the hand-overs reach while the TDC still reads the sign of the error; a step of half the
frequency is far past that. The cold start's own steps to N = 12 and back took the BAND_OFF path
like a written N.

**Fix.** rtl/sequencer.sv: the cold start's steps (while it runs, and the step back from N = 12
at its end) take the band search whatever BAND_OFF says; BAND_OFF keeps its meaning for the start's
walk, a written N, a slip and a loss of lock.

**Run.** The sweep's BAND_OFF cases all end locked at N = 24, cal_fail 0, GF within 10 %.
