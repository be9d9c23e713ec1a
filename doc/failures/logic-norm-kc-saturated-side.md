# logic: a saturated K_c / K_f reading had no value to clamp

**Seen.** With K_c / K_f 134 (logic bench cal_fail_kckf_range: K_f 1.8 MHz) the hand-over's
measurement saturated: a forced move down from the integrator at 122 LSB needs 256, past the
row's end. The first clamp rule (a failed reading clamped to its range) took the saturated
reading as 0 and stored 48, the wrong end.

**Cause.** Once the integrator or the error is at an end, the averaged change is only a bound.

**Fix.** The side of the saturation gives the ratio's side: after a move up (the integrator less
the ratio in use) a larger ratio leaves the DCO fast (e < 0) and pulls the integrator to 0, after
a move down the other way; the saturated reading is taken past that end of the range and clamped
there (KCKF 127 in cal_fail_kckf_range; 48 in the unit bench's DCO with K_c / K_f 34).
