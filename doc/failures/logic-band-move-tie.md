# logic: a coarse move that went up and down the same unit for good

**Failure.** With the band search's multi-unit move compared against half a unit rounded down
(thresholds in 18 bits, a first cut to save cells), the model's sweep at ff (bench file) left
61 of the 156 pairs unsettled: after 16 -> 22 the coarse code went 8, 9, 8, 9 ... in the coarse
move state for 40 us.

**Cause.** A move up from u is taken while t - 128 >= r/2 and a move down from u + 1 while
t - 128 < -r'/2, r and r' the ratios at the half unit between them. With r = r' odd and the half
rounded down, t - 128 = (r - 1)/2 satisfies both, one after the other. The one-unit rule had the
same hole, narrower (r' a rounding LSB below r, t exactly on the half): it had not been met.

**Fix.** The thresholds are compared at twice their size (the half is exact), and a move goes one
way within a visit of the coarse move state (rtl/sequencer.sv mdir_q): a reversal ends the move
and presets the integrator instead.

**Run.** `adpll_model tests/cases/model_ff_bench.params sweep` with the rounded half: 61 pairs
unsettled without the one-way rule, 0 with it (0.694 us worst); as built 0.694 us.
