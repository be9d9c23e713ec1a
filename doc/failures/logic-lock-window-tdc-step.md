# logic: lock rises 112 ppm from 6 GHz with the doubled wire's TDC step (a listed miss)

**Seen.** Logic bench cold_ss_wire2x (tests/cases/model_ss_wire2x.params, TDC step 16.2 ps): the
normalisation passes (cal_fail 0, M24, GF, KCKF within their checks), but the output over the 64
cycles after lock is 112 ppm from 6 GHz, against the case's 100 ppm (each of the four seeds).

**Cause.** Lock is |e| <= 4 codes for 32 updates: 29 ps at tt but 65 ps at 16.2 ps a code, so at
the doubled wire's step lock rises on the tail of the pull-in after the cold start's last band
search (its first window left 3.8 %): 65 ps over 32 updates allows about 500 ppm.

**Fix.** Not made: a lock window in time rather than in codes (|e| <= 4 codes at M = 22.8, scaled
by M24 / 182), or the TDC step made less sensitive to its wire
(wire2x-tdc-step-normalisation.md).
