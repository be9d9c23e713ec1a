# logic: a saturated K_c / K_f measurement was stored

**Failure.** With K_f = 1.8 MHz (true K_c / K_f 134, past the accepted 48..127) the cold start
stored KCKF = 119 and left cal_fail low (logic bench, `cal_fail_kckf_range`).

**Cause.** The forced hand-over moves the integrator by the stored ratio (91) and the loop must
then take the rest (43 LSB) itself. The integrator sat at 122, so the force went down and the
integrator had to reach 256: the fine row ran out, the loop slipped cycles with the integrator
at 230 to 248, and the difference of the two averages (119) read as a ratio inside the range.

**Fix.** In the second average the loop must have settled: an integrator at either end of its
range, or a saturated error (|e| >= 15), in any of its cycles fails the measurement (cal_fail,
GF typical and scaled by N, KCKF kept, the loop closed).

**Run.** `build/model/logic_bench` (`cal_fail_kckf_range` passes; the cold starts at tt, ss and
ff, seeds 1 to 4, still pass with cal_fail low).
