# logic: lock rose 112 to 125 ppm from 6 GHz with the doubled wire's TDC step

**Seen.** Logic bench cold_ss_wire2x (tests/cases/model_ss_wire2x.params, TDC step 16.2 ps): the
normalisation passes (cal_fail 0, M24, GF, KCKF within their checks), but the output over the 64
cycles after lock is 112 to 125 ppm from 6 GHz, against the case's 100 ppm (seed 1).

**Cause.** Lock is |e| <= 4 codes for 32 updates: 29 ps at tt but 65 ps at 16.2 ps a code, so at
the doubled wire's step lock rises on the tail of the pull-in after the cold start's last band
search (its first window left 3.8 %): 65 ps over 32 updates allows about 500 ppm.

**Fix.** None in the lock detector. With the band search's multi-unit moves and its divider
restart at each window (rtl/sequencer.sv as merged from main, 2026-12-21) the cold start's last
search leaves less, and the case passes: 45, 65, 51 and 11 ppm over the 64 cycles after lock
(seeds 1 to 4). The margin is thin: a lock window in time rather than in codes (|e| <= 4 codes at
M = 22.8, scaled by M24 / 182) would take it; tried, it moved the cold start's second K_c / K_f
point at ss_wire2x (its ratio 126 to 127, at the top of the accepted 48..127) past the range,
so it is not built.
