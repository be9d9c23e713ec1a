# logic: the held output over 100 ppm early in the g_f state and in the swallows

**Seen.** The logic bench's control writes' sweep, HOLD for 128 updates: over the last 64 updates
held, the output read 101 ppm from 6 GHz at tt (NORM state 6, 5 updates in, seed 2), -112 ppm at
ss (state 8, 5 updates in, seed 4), -178 and -150 ppm at ff (state 6, 0 and 5 updates in, seeds 1
and 2), against hold_in_cold_start's 100 ppm. On the logic before the mends of rows R31 to R34
the sweep showed none of the four: its trajectories differ from the first counter window on, and
the held output lies near the limit at either.

**Cause.** A hold keeps the integrator and drops the proportional part. In state 6 before the
wave (its 256 cycles of settling) nothing is set back, and the integrator alone differs from the
loop's mean word by the proportional part's mean and the integrator's own wander: 0.27 LSB at ff
(K_f 3.3 MHz, 550 ppm an LSB). In the swallows the integrator is set back to its level before
the wave, one sample of it.

**Fix.** Not made. A held word from the mean of the fine word over the updates before the hold
(a running mean of w) would take both out. The four cases stay listed misses of the sweep.
