# logic: an exact f_ref / K_f at the 6 GHz code lengthened the band search's long moves down at ss

**Seen.** Once the normalisation read q16 = 16 f_ref / K_f within 2 % (2326 against 2282 at ss),
the model's sweep at ss (model_ss_bench.params) read settle_us 1.166 for the step 23 -> 12,
against 0.85 us (12 -> 21) with the single swallow's reading (q16 2114, 7 % low); tt 0.766 and
ff 0.87 us. Its first window read -9 % and the search took three windows.

**Cause.** The band search converts an N step into fine LSBs with one q16, measured at the 6 GHz
code; at ss K_f at the 3 GHz code (about 2.0 MHz) is 14 % above K_f at the 6 GHz code (1.75 MHz),
so a long move down is over-predicted by up to that much. The old reading's low bias happened to
sit near the path's mean.

**Fix.** The cold start measures q16 at N = 12 too: at its second K_c / K_f point, 32 updates
after lock, the normalisation runs its swallows alone (qonly) and the sequencer keeps the reading;
the band search takes q16 on the line through both points at the N moved to (t_step) or locked at
(the first window's correction), flat at q16 until both are measured, with NORM_OFF, or after a
failed normalisation. The sweep (build/model/adpll_model FILE sweep, with the band search as
merged from main on 2026-12-21, settling read at the averaging window's end), flat q16 against the
line: tt_bench 0.674 / 0.666 us, ss_bench 1.066 (22 -> 12) / 0.666, ff_bench 0.698 / 0.678,
ss_wire2x 1.038 / 0.834, ff_short 0.718 / 0.698.
