# logic: HOLD in the second K_c / K_f point's average set cal_fail

**Seen.** Logic bench hold_in_second_average_tt: HOLD for 128 updates written 8, 12, 16 or 20
updates into the second point's average after its forced move (tt, seeds 1, 2, 3, 4, 12): 19 of
the 20 runs ended with cal_fail set. The design review's row R34.

**Cause.** HOLD froze the average's count and sum with the filter. The average starts at lock,
with the integrator still settling after the forced move; held, the loop drifted (e to 15), and
on release the average went on from where it stood, saw the saturated error and voided the point.

**Fix.** rtl/sequencer.sv: a hold in either of the point's averages marks it; after the hold the
average stays at its first sample until |e| has stayed within the lock window for 32 updates
(lock's own rule), then starts again from there.

**Run.** hold_in_second_average_tt: 0 of 20 runs fail. The control writes' sweep (HOLD at 0 to 20
updates into each phase, tt, ss, ff) has no miss in the point's phases.
