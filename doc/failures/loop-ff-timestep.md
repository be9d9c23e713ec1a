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

**Third round** (2026-12-21, the new divider and the reference phase step in the bench). With
gmin 1e-10 the transistor run stopped again at ff, at 21.74 ns, 125 ps after a div edge 8 ps late;
the settling run stopped at 143.6 ns with a 10 ps largest step and went through with 5 ps (12.8
CPU s a cycle). The transistor deck rerun to 23 ns: trtol 1 stopped at the same 21.74 ns; a 2 ps
largest step went through but moved the first error by 4.3 ps (trapezoidal frequency warping at
another step, against the DCO fits made at 3 ps); the logic's input bridges with an unknown band
(0 below 0.35 vdd, 1 above 0.65 vdd, against one threshold at vdd/2) went through, with the same
errors to 0.1 ps until the cycle whose sampler decided near balance, which then read the other
code (e 1 against 0 at a 2.7 ps error, half a step). The cause: with one threshold, an adc
bridge fed by a sampler output hanging near vdd/2 toggles at every time point; the
co-simulation's input queue fills and forces a shorter step each time, until the step is gone.

**Fix.** The loop bench's input bridges switch with an unknown band (0.35 to 0.65 vdd), as a
logic input's switching band does; gmin 1e-10 stays in both runs (it moved no edge by more than
0.1 ps). The settling run, with the band and a 10 ps largest step, still stopped at ff at 82.7 ns
(the fifth stop between 66 and 204 ns at 10 ps); with 5 ps it went through (lock at 168 ns,
static error -0.35 ps, 845 CPU s for 49.5 cycles beside other runs), so the settling run takes
5 ps at ff. tt and ss went through at 10 ps with the band, but at ss 10 ps read the static error
-5.6 ps against -2.2 at 5 ps, and the phase step's overshoot 22.4 ps against 18.4 (a TDC step is
10.1 ps; a single bench run and the clean-clone CI run of 2026-12-21; at tt both steps read 10.2
to 10.3 ps), so the settling run takes 5 ps at every corner; both runs use the normalised gains, and the settling run starts at the lock point's fine
word with a reference phase step (it started 8 LSBs off the preset code, which at ff is itself
8.3 LSBs off the lock point: a 55 MHz error whose pull-in saturated the TDC for 20 cycles).

**Fourth stop** (2026-12-21, the logic's rework): the transistor run stopped again at 13.74 ns
with the same deck, because the co-simulated logic made one output event fewer (a debug bit at
the first reference edge), which moved the run's time points by tens of femtoseconds. With the
event back, the run went through as before (doc/failures/logic-rework-flow-and-ff-stops.md). The run
has no margin on its time step at ff: its points, and whether it goes through, follow every
event of the co-simulation.

**Fifth round** (2026-12-22, the transistor run from an offset of four TDC steps, ten updates;
each deck run alone, one thread, the bench's settings unless named). Start states varied by the
reference's PWL in the bench's own ff deck:

| start | settings | result | CPU s |
|---|---|---|---|
| the bench's: div late by 22.39 ps from the second edge | itl4 100 (the bench's) | through, 48.2 ns | 891 and 911 (bench loop at ff, two runs) |
| the same | itl4 1,000 | through; every div and out edge equal to the above to 0.0 ps | 845 |
| every reference edge 1 ps later | itl4 100 | through, 48.2 ns | 844 |
| the same | itl4 1,000 | through | 822 |
| div early by 22.39 ps (the jump of the other sign) | itl4 100 | stops at 17.743 ns | 336 |
| the same | itl4 1,000 | stops at 17.743 ns | 422 |
| the same, stopped at 20 ns | itl4 1,000 | through to 20 ns | 294 |

The stop at 17.743 ns falls 128 ps after a div edge 22 ps early, as the div tree's leaf clocks
the 32 samplers: in a rerun saving every node from 17.60 ns, the nodes moving fastest in the
last accepted points are the samplers' tails and the inner nodes of their input pairs (falling
at 1.5 to 2 x 10^11 V/s, from 0.65 to 0.12 V), not a sampler's regeneration later on. More
Newton iterations a point do not take it through, and the same deck with another stop time does:
whether the run goes through follows the solver's path of time points, as in the earlier rounds.
Not made robust: of the two start variants run beside the bench's own, one went through and one
stopped. The early variant with chgtol 1e-16 (tighter than the bench's 1e-15; itl4 100) went
through to 48.2 ns in 2,124 CPU s, 2.4 times the bench's start at 1e-15 (a run beside others):
a finer step control on the samplers' charge takes it past the stop, at a cost that would add
about 20 CPU minutes a corner to CI; the bench's own start and the late variant were not rerun at
1e-16, so whether it moves their figures is not known.

**Sixth round** (2026-12-22, the fine row of R37, the divider's measured apertures): the transistor
run at ff stopped on its time step at 17.743 ns from the bench's own start (div late; bench loop
at ff, chgtol 1e-15, ngspice's last words "Timestep too small; time = 1.77434e-08, timestep =
3.75e-24: cause unrecorded"). **Fix:** the transistor run takes chgtol 1e-16, as the settling run
does (tighter, not looser): the four starts of `make loop-ff-starts` (div late and early by four
steps, the reference 1 ps later and earlier) all went through to 48.2 ns (doc/runs/loop-ff-starts.md),
at 2,441 to 2,501 CPU s a run against about 950 at 1e-15 (ci-budget). The tighter control moved
the ring's frequency at tt: the first run's ring at the preset fine word put the lock point at
89.46 with 1e-16 against 91.63 with 1e-15, about 6 MHz (0.1 %); the bench takes the lock point
from its own run, so the start stays in lock either way.
