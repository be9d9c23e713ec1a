# Loop bench: the settling record's length at tt

**Question.** Do the loop bench's comparison of the model with the settling run
(model_overshoot, model_settle) and its static error (static_phase) still move with the length of
the settling run's record, now that both take one final value, the TDC's zero as the run reads
it, in place of the mean of the record's last 16 cycles (design review R30)? The row is open
until its figures agree within a few percent over two lengths.

**Runs.** All at tt, schematic (behavioural DCO and divider fitted at the corner, TDC on
transistors, the logic through d_cosim), 2026-12-22.

- `make bench-loop-tt` on commit f794509 (`signoff sim signoff/adpll.toml loop --corner tt`,
  about 20 minutes wall): the whole bench, the settling run ending LOCK_AFTER = 3 cycles after
  lock rises (47.5 reference cycles, 40 compared cycles from the first div edge after the restart,
  493 CPU s), and the transistor run.
- The same record cut 8 cycles shorter (32 compared cycles): the run's own files read up to
  8 reference periods before their end, and the model's step task run again for as many cycles.
- One longer real run: a scratch copy of the same tree outside the repository whose driver calls
  the bench's own functions for its steps 1 to 5 with LOCK_AFTER = 19 (63.5 reference cycles, 56
  compared cycles, 640 CPU s); the transistor run and the TDC's mismatch loop were left out (they
  do not enter these figures). It gives the same blocks' fits, gains, reference jump and first
  error as the bench's run, and its record cut 16 cycles shorter gives the bench's figures to the
  last digit printed: the two runs' settling simulations agree up to the shorter one's end.

Commit f794509 read the logic's e one cycle early (dbg_e shows e one ckr after it is decoded;
failure note "loop: the settling run's e paired with the cycle before"): the bench printed
tdc_loop_offset_ps -5.53 with a misfit of 8.45 ps over 4 cycles, static_ps -6.78,
model_overshoot_ps 27.65 against tran_overshoot_ps 29.61 (6.60 %), settle 52 against 56 ns
(7.14 %). Commit 7bac1a4 corrects the read; the simulations do not depend on it, so every figure
below is the corrected bench's, read from the two runs' own files with the bench's functions at
that commit (a scratch script that also runs the model's step task; it reproduced the figures
that f794509 printed when given the shift and zero that it printed).

**Figures of the bench's run** (as run, corrected read): settle_locked 1 (lock at 180.1 ns),
tdc_loop_offset_ps -3.72 (tdc_loop_misfit_ps 0: every one of the 32 locked cycles explained; the
shifts that fit as well span 0.89 ps), tdc_loop_zero_ps = static_ps -4.97, spe_ps 12.40 (with the
TDC's 3-sigma mismatch offset 7.43), settle_ref_step_ps 76.62, step_phase_ps -94.93
(step_first_steps -12.99), model_overshoot_ps 29.48, tran_overshoot_ps 27.80, overshoot_err_pct
6.05, model_settle_ns 52, tran_settle_ns 52, settle_err_pct 0, settle_cycles 47.5, cpu_settle_s
493. The transistor run of the same bench: locked 1, counts 24 in 6 divisions, correction_ok 1,
spur -71.3 dBc, 1.22 mW.

**Two lengths, side by side** (compared cycles of the settling run; the final value and every
figure read over that record alone):

| record | cycles | tdc_loop_offset_ps (span) | static_ps | tran_overshoot_ps | model_overshoot_ps | overshoot_err_pct | settle_err_pct |
|---|---|---|---|---|---|---|---|
| bench run, cut 8 cycles | 32 | -3.58 (0.77) | -4.83 | 27.66 | 29.35 | 6.08 | 0 |
| bench run, as run (LOCK_AFTER 3) | 40 | -3.72 (0.89) | -4.97 | 27.80 | 29.48 | 6.05 | 0 |
| longer run, cut 8 cycles | 48 | -3.79 (0.76) | -5.04 | 27.87 | 29.55 | 6.04 | 0 |
| longer run, as run (LOCK_AFTER 19) | 56 | -3.64 (0.46) | -4.89 | 27.72 | 29.40 | 6.07 | 0 |

Every record's fit explains all 32 of its locked cycles (misfit 0); settling time is 52 ns for
both the model and the run at every length. Over 32 to 56 cycles, overshoot_err_pct stays within
6.04 to 6.08 % and static_ps within -4.83 to -5.04 ps (4 % of its size, 0.2 ps, under a thirtieth
of a TDC step): the zero moves only as far as the shifts that fit the locked cycles equally well,
where the record's last cycles narrow them.

The former measure (final value the mean of the last 16 cycles) on the same four records, for
comparison: static error +1.56, -0.55, -0.90, -0.35 ps; the run's overshoot 21.28, 23.39,
23.74, 23.18 ps; overshoot_err_pct 3.31, 7.12, 8.68, 10.35 %; settle_err_pct 0, 0, 0, 0 (settling
44, 48, 48, 48 ns). (These use the new phase step and the model on the fitted thresholds; only the
final value differs.)

**Not run.** ss and ff (the reference jump at those corners comes from each corner's restart
offset, read from a settling deck run to four cycles past its first compared edge with no jump:
-4.0 ps at ss, -60.1 ps at ff, -18.4 ps at tt, where the bench's run then got -18.3 ps); the
whole sign-off run; a second length of the transistor run (it does not enter these rows). The
README's table still gives the rows of the last whole sign-off run, with the former measure.
