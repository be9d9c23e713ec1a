# loop: both runs stop on their time step at ff

**Seen.** In the loop bench at ff (clean-clone CI run, 2026-12-20) the settling run stopped at
66.3 ns with "Timestep too small" (trap, chgtol 1e-16, 10 ps largest step), during the pull-in:
div - ref went -38, -75, -103, -112, -105, -90, -71, -49, -32, -23, -21, -26 ps, the TDC
saturating at both ends (its linear range is about +-81 ps at ff). The transistor run, started
in lock, stopped at 13.8 ns (trap, chgtol 1e-15, 3 ps), about 130 ps after a reference edge with
div 10 ps early: a TDC sampler deciding near balance. The bench then prints no figure at ff.

**Attempts** (the bench's own decks at ff, run alone, one thread each, beside other runs):

| run | settings | result | CPU s |
|---|---|---|---|
| settling | trap, chgtol 1e-16, 10 ps (the bench's) | stops at 66.3 ns | about 480 |
| settling | gear order 2, chgtol 1e-16, 10 ps | stops at 91.0 ns | 495 |
| settling | trap, chgtol 1e-16, 5 ps | through: lock at 348 ns, static error -7.23 ps (spe 12.4 ps with the TDC's 5.19 ps), 94.5 cycles | 1,787 |
| transistor | trap, chgtol 1e-15, 3 ps (the bench's) | stops at 13.8 ns | about 300 |
| transistor | gear order 2, chgtol 1e-15, 3 ps | through: ten divisions of 24, integrator moves with the error (152.31 to 153.00 LSB against e = 0 ... 6), div - ref drifting from -1.2 to +33 ps, 1.51 mW; no spur (the last updates are outside the lock band) | 2,194 |

**Cause.** The time-step stops come where the TDC's samplers decide near balance or the loop
rings through the TDC's saturation; a smaller step (settling run) or gear's damping (transistor
run) takes the runs through, at 1.2 to 1.7 times the CPU of the bench's settings, over the
25 CPU minutes a run. The ringing itself comes from the fixed typical filter gains: the loop
gain at ff is about 1.6 times the typical until normalisation exists, and the transistor run's
integrator starts from the fitted lock point, which at ff leaves the DCO slow enough for the
error to grow to 6 codes.

**Fix.** Not made: the corner stays pending (signoff/pending, rows lock, static_phase and
ref_spur). Normalisation should remove the ringing and the error at ff; the solver settings then
need their check again at ff.
