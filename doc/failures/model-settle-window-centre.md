# model: settling read at the averaging window's centre

**Failure.** Task sweep read each step's settling at the centre of the 64-cycle window of the
output frequency: the loop was credited with half a window (128 ns) it had not yet spent. Read at
the window's end (the time from which the averaged frequency stays within 100 ppm), the worst of
the 156 pairs was 0.902 / 0.978 / 0.962 us at tt / ss / ff (bench files), against 0.774 / 0.850 /
0.834 at the centre, and over the 0.8 us target at every corner.

**Cause.** A steady drift reads right at the window's centre, but settling is the time from which
every window is inside; that is its end. The window's length (64 cycles) was rechecked over four
dither seeds: 56 cycles reads the locked loop's own wander at 59 ppm, 64 at 54, so 64 stays.

**Fix.** The sweep reads the window's end (model/common.h FreqWatch::t_end). The margin was earned
in the band search: the predicted coarse move takes up to 7 units a cycle, the line's ratio
summed over the units moved (it took one a cycle: 12 cycles for 11 units), and the divider is
restarted at each counter window's start, so a count stands for +-1/2 of a count, not +-1 (the
residual over the 156 pairs fell from 0.96 / 0.96 / 0.84 counts to 0.54 / 0.58 / 0.53).

**Run.** `build/model/adpll_model tests/cases/model_X_bench.params sweep`: 0.670 / 0.730 / 0.694
us (tt / ss / ff, with the reset synchronisers and the gear on the new N's gains), no pair
unsettled, 0.67 to 0.71 us with seeds 2 to 4; logic bench `band_moves`,
`band_residual_*_bench` pass.
