# loop: the step's final value taken as a mean of the record's end

**Failure.** The loop bench's model_overshoot and static_phase moved with the settling run's
length, with no change to the model or the circuit: five cycles less moved model_overshoot from
30.5 to 13.2 % at tt and from 23.4 to 19.9 % at ff (design review R30). On the tt run of
2026-12-22 (this change's run), the former measure over the record as run and over it cut 8
cycles shorter reads static error -0.55 and +1.56 ps, the settling run's overshoot 23.4 and
21.3 ps, overshoot_err_pct 7.1 and 3.3 %.

**Cause.** Both figures took the final value as the mean div - ref of the last 16 cycles of a
record that ends 3 cycles after lock rises. Once locked, the loop rests in the quantiser's dead
zone (e = 0 across a whole TDC step, 7.3 ps at tt) with the filter's slow tail still moving it,
so that mean lies anywhere in the bin and moves as cycles are added or taken away. With a phase
step of six TDC steps whose first error was under one step past the restart's own offset, the
overshoot itself was under half a step, so the mean's wander was a large part of it.

**Fix.** One final value shared by the model and the settling run that does not depend on the
record: the centre of the TDC's e = 0 bin (between its 16th and 17th thresholds, 16 ones,
rtl/tdc_decode.sv), placed where the run's own TDC puts it: the shift of the TDC bench's
thresholds that explains the logic's decoded e against the measured div - ref over the run's 32
locked cycles (benches/loop.py tdc_shift_fit; figures tdc_loop_offset_ps, tdc_loop_misfit_ps,
tdc_loop_zero_ps). static_ps is that zero; the model's TDC takes the same shifted thresholds
(parameter key tdc_thresholds_s), so its e = 0 bin sits where the run's does; both runs' settling
time and overshoot are read about it (step_figures, and the model's task step with --final-s).
The reference's jump at the first compared edge is now set for a first error of 13 TDC steps
(RESTART_OFFSET_PS, each corner's restart offset), so the overshoot is several steps (27.8 ps at
tt).

**Run.** The tt run of 2026-12-22 and the same record cut 8 cycles shorter (the run record
"Loop bench: the settling record's length at tt"): static_ps -4.97 and -4.83 ps, overshoot_err_pct 6.05 and 6.08 %,
settle_err_pct 0 and 0 %.
