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

**Second round** (2026-12-21, with the gains that normalisation gives at ff in both runs: GF 213
against the fixed 113, KCKF 89). The settling run still stopped, at 203.9 ns, once locked (e at
-1 and -2); the transistor run at 17.8 ns, 125 ps after a div edge 2.5 ps late (the samplers
deciding near balance). Normalisation removed the ringing, not the stops. The transistor deck
was rerun to 19 to 26 ns with one option changed at a time (one thread each, beside other runs):

| option | result | div - ref of the first four cycles (ps) |
|---|---|---|
| none (the bench's) | stops at 17.8 ns | -7.63, -4.12, -0.93, 2.49 |
| xmu 0.4 (trap damped towards backward Euler) | through | -78.6, -125.5, -169.1, -207.6: the ring runs 1 % slow |
| xmu 0.3 | through | -153.6, -253.6, -350.2, -441.5 |
| abstol 1e-12 (against 1e-10) | stops at 13.8 ns | |
| chgtol 1e-16 (against 1e-15) | still running at 19 ns after 12 minutes; stopped | |
| gmin 1e-10 (against 1e-12) | through to 19 ns, 453 CPU s | -7.58, -4.04, -0.85, 2.59 |

Damping the trapezoidal rule changes the ring's frequency, so it is out. gmin 1e-10 S is 70 pA at
vdd on each junction, against microamperes in every path of the samplers, and moved the edges by
under 0.1 ps.

**Fix.** gmin 1e-10 in both loop runs at every corner (benches/loop.py, OPTIONS_SETTLE and
OPTIONS_TRAN), with the normalised gains; the settling run starts 2 fine LSBs off the lock point
(it started 8 LSBs off the preset code, which at ff is itself 8.3 LSBs off the lock point: a
55 MHz error whose pull-in saturated the TDC for 20 cycles).
