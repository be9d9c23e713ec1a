# Loop bench: what each solver option of its two runs buys (tt)

**Question.** Does each of the loop bench's solver options change the result when loosened
towards ngspice's default, and what does it cost? The result is the same when the count of every
division is 24, the codes (fine code with its dither bit, coarse units, e) after every update are
the same, the output's mean frequency over each reference cycle is within 0.1 % (1,000 ppm), and
div - ref each cycle is within a tenth of a TDC step (0.73 ps at tt). A looser setting that gives
the same result for less CPU should be taken; one that stops the run or changes codes earns its
cost.

**Runs.** `signoff sim signoff/adpll.toml loop --corner tt`, 2026-12-20, in
build/signoff/adpll.sim.loop/spec/loop/tt: settling run loop_settle.sp (trap, chgtol 1e-16,
10 ps largest step; 87.5 cycles, lock at 320.0 ns, static error -6.62 ps, 1,248 CPU s) and
transistor run loop_tran.sp (trap, chgtol 1e-15, 3 ps; 12.07 cycles, 10 divisions of 24,
e 2 ... 0, spur -53.9 dBc, 1.22 mW, 1,266 CPU s with its placing run). Both share abstol 1e-10,
vntol 1e-5, itl4 100, rshunt 1e9 and KLU. `make solver-study` (tools/solver_study.py) copies
each deck to build/solver with one option changed, runs it with ngspice 45 on one thread
(here two at once on the shared 8-core machine), takes its CPU seconds from its own process and
compares it with the bench's run. Two reruns of the bench's decks unchanged (settle_base,
tran_base) give the bench's codes and div - ref exactly and the reference CPU seconds measured
like the others; settle_base also dumps the settling run's ck_div and divider events, which the
bench's own run does not save, for its counts and frequency.

**What "looser" is here.** ngspice's defaults are chgtol 1e-14, abstol 1e-12 A, vntol 1e-6 V,
itl4 10, no rshunt, and a largest step equal to the `tran` line's step (1 ps here) unless one
is given (ngspice's transient set-up, traninit.c). So the bench's chgtol values are tighter than
the default, but its 10 ps and 3 ps largest steps are already looser than the default 1 ps, and
its abstol and vntol are 100 and 10 times looser: the rows "abstol, vntol" set them back to the
tighter defaults. itl4 100 lets a hard time point take more Newton iterations before the step
is cut; rshunt gives the dummy devices' inner nodes a path and was not varied.

## Results

Bench folder build/signoff/adpll.sim.loop/spec/loop/tt, reruns in build/solver, corner tt,
2026-12-20. CPU s: the rerun's, with the same deck unchanged in brackets (settle_base,
tran_base). Differences are the largest over the reference cycles that both runs cover. Three
reruns were cut short with the same deck's stop time shortened (itl4 at 200 ns and 30.5 ns,
chgtol 1e-16 at 30.5 ns, past the transistor run's first code difference at 12 ns); their CPU
is for the cut run.

| run (deck, corner, date) | option changed | value | CPU s (bench's setting) | stopped | counts | codes | freq diff ppm | div - ref diff ps | verdict |
|---|---|---|---|---|---|---|---|---|---|
| settle_base.sp from loop_settle.sp, tt, 2026-12-20 | none (the bench's deck, ck_div dumped) | - | 1296 (1296) | no | 81 x 24 | same at 88 updates | - | 0.00 | repeats the bench's run |
| tran_base.sp from loop_tran.sp, tt, 2026-12-20 | none (the bench's deck) | - | 1268 (1268) | no | 10 x 24 | same at 13 updates | 0 | 0.00 | repeats the bench's run |
| tran_chgtol.sp from loop_tran.sp, tt, 2026-12-20 | chgtol | 1e-14 (default) | 1086 (1268) | no | 10 x 24 | fine at 2 of 13 updates, first update 6 (24 ns: 84 -> 85); dith at 4 of 13 updates, first update 6 (24 ns: 1 -> 0); e at 2 of 13 updates, first update 6 (24 ns: 1 -> 2) | 299 | 3.49 | the bench's setting earns its cost (looser changes the result) |
| tran_step4.sp from loop_tran.sp, tt, 2026-12-20 | largest step | 4 ps | 1280 (1268) | no | 10 x 24 | fine at 7 of 13 updates, first update 6 (24 ns: 84 -> 85); dith at 6 of 13 updates, first update 3 (12 ns: 0 -> 1); e at 10 of 13 updates, first update 3 (12 ns: 2 -> 3) | 781 | 22.33 | the bench's setting earns its cost (looser changes the result) |
| settle_chgtol.sp from loop_settle.sp, tt, 2026-12-20 | chgtol | 1e-15 | 26 (1296) | Timestep too small at 4.17 ns | - | none to compare (settle_chgtol: fewer than two reference or div edges) | - | - | the bench's setting earns its cost (looser stops) |
| settle_step20.sp from loop_settle.sp, tt, 2026-12-20 | largest step | 20 ps | 584 (1296) | Timestep too small at 170.66 ns | 36 x 24 | fine at 1 of 43 updates, first update 36 (145 ns: 83 -> 82); dith at 3 of 43 updates, first update 38 (153 ns: 1 -> 0); e at 1 of 43 updates, first update 36 (145 ns: -1 -> -2) | 220 | 2.83 | the bench's setting earns its cost (looser stops) |
| tran_tol.sp from loop_tran.sp, tt, 2026-12-20 | abstol, vntol | 1e-12 A, 1e-6 V (defaults, tighter) | 1290 (1268) | no | 10 x 24 | same at 13 updates | 66 | 0.10 | keep the bench's: same result, no less CPU |
| settle_tol.sp from loop_settle.sp, tt, 2026-12-20 | abstol, vntol | 1e-12 A, 1e-6 V (defaults, tighter) | 1391 (1296) | no | 81 x 24 | same at 88 updates | 10 | 0.07 | keep the bench's: same result, no less CPU |
| settle_itl4.sp from loop_settle.sp (to 200.0 ns), tt, 2026-12-20 | itl4 | 10 (default) | 629 (1296) | no | 43 x 24 | same at 50 updates | 0 | 0.00 | same result over the cut run; its CPU is not comparable with the whole run's |
| tran_itl4.sp from loop_tran.sp (to 30.5 ns), tt, 2026-12-20 | itl4 | 10 (default) | 778 (1268) | no | 6 x 24 | same at 8 updates | 0 | 0.00 | same result over the cut run; its CPU is not comparable with the whole run's |
| tran_chgtol16.sp from loop_tran.sp (to 30.5 ns), tt, 2026-12-20 | chgtol, tighter: has the bench's run settled? | 1e-16 | 1654 (1268) | no | 6 x 24 | fine at 5 of 8 updates, first update 3 (12 ns: 85 -> 84); dith at 3 of 8 updates, first update 4 (16 ns: 0 -> 1); e at 5 of 8 updates, first update 3 (12 ns: 2 -> 1) | 1141 | 22.72 | tighter changes the result too |

The transistor run's frequency difference per reference cycle (ppm, against the bench's run):

| run | cycles 1 to 11 |
|---|---|
| chgtol 1e-14 | -89 -126 -85 -32 -115 -122 -118 -72 200 299 -80 |
| 4 ps largest step | -781 -716 -682 -706 -717 -525 -643 -471 -56 420 356 |
| abstol, vntol defaults | -24 -19 5 14 -58 0 5 62 -66 -2 -1 (the measure's own scatter) |
| chgtol 1e-16 (to 30.5 ns) | 1113 1141 1118 759 456 384 259 |

Time points kept (wrdata rows): transistor run 17,689 over 48.3 ns (2.7 ps on average), 16,295
with chgtol 1e-14, 15,525 with a 4 ps step, 21,173 over 30.5 ns (1.4 ps) with chgtol 1e-16;
settling run 81,818 over 352 ns, 33,094 over 171 ns with a 20 ps step.

## Findings

- **Settling run: both options earn their cost.** chgtol 1e-15 stops at 4.17 ns, just after the
  first ckr edge, in the TDC's samplers ("Timestep too small", time step 1.25e-23 s, after
  singular-matrix warnings on xtdc.xs4.op).
  A 20 ps largest step stops at 170.7 ns, on the way in; before that div - ref already sits
  0.7 ps off (about a tenth of a TDC step) and a code differs from update 36. It saves nothing
  either: over those 170.7 ns it keeps 16 % fewer time points (33,094 against 39,493) but takes
  584 CPU s against about 540 s at the bench's settings (the itl4 rerun below keeps the bench's
  time points and took 629 s to 200 ns). At the bench's settings the run counts 81 divisions
  of 24 and locks at 320.0 ns; the tighter tolerances leave its codes and lock time as they are.
- **Transistor run: the 3 ps largest step earns its cost, and costs nothing over 4 ps.** With
  4 ps the ring runs 700 ppm slow, div - ref drifts 22 ps (three TDC steps) over the run and e
  changes from the third update, and the run keeps 12 % fewer time points for no less CPU.
- **Transistor run chgtol: by the rule it earns its cost, but the run is not settled in
  chgtol.** chgtol 1e-14 saves 14 % (1,086 against 1,268 CPU s), keeps every count, moves the
  frequency by at most 300 ppm (inside 0.1 %) and div - ref by 0.6 to 3.5 ps (up to half a TDC
  step), and changes e by one code at updates 6 and 9 (with div up to 3.5 ps later, e steps down a
  cycle later, twice).
  The tighter 1e-16, on the other hand, makes the ring 0.11 % faster than the bench's run
  (1,141 ppm, over the 0.1 % limit), div - ref 23 ps earlier by the seventh cycle and e differs
  from the third update: the bench's 1e-15 is further from 1e-16 than 1e-14 is from 1e-15. The
  ring's frequency moves with the step control (slower with the 4 ps cap, 3.1 ps on average;
  faster with chgtol 1e-16, 1.4 ps on average against the bench's 2.7 ps), so the transistor
  run's codes depend on the solver at the level of one code whichever of these settings is
  used, and its DCO frequency is known to about 0.1 %. What the transistor run judges (every
  count 24, the sign of the integrator's move, the spur of a ring that is locked, the power)
  holds in all of them.
- **abstol 1e-10 and vntol 1e-5 are right as they are.** The tighter defaults give the same
  codes and counts (div - ref within 0.1 ps, frequency within the measure's own 60 ppm scatter)
  for 2 % (transistor run) and 7 % (settling run) more CPU.
- **itl4 100 neither changes nor costs anything where it was tried.** With the default 10 both
  runs keep the very same time points as the bench's (the first 200 ns of the settling run,
  through the pull-in, and the first 30.5 ns of the transistor run: the waveform files are
  identical up to the cut): no time point there needed more than ten Newton iterations. The
  settling run's end after lock, where the samplers decide near balance, was not rerun with it.

## Settings to take

- Settling run (OPTIONS_SETTLE): keep chgtol 1e-16 and the 10 ps largest step; keep abstol and
  vntol; itl4 100 may stay (unused and free through the pull-in).
- Transistor run (OPTIONS_TRAN): keep the 3 ps largest step; keep abstol and vntol; itl4 100 may
  stay (unused and free over the first 30.5 ns). chgtol 1e-15 stays by the rule (1e-14 changes
  two updates' e), but it buys no settled result: the run's frequency is solver-bound at about
  0.1 % (1e-16 moves it 1,141 ppm). A transistor run that must give its codes within one code
  needs a smaller step and a check of its own against a still smaller one; chgtol 1e-16 keeps
  1.9 times the time points and takes 2.1 times the CPU (1,654 against 778 s over the same
  30.5 ns), some 2,700 CPU s for the whole run. Until then its codes are judged only on what
  the bench judges them on.

Nothing to loosen: no option gave the same result for less CPU. Not covered: ss and ff (at ff
both runs stop on their time step with the bench's settings, doc/failures/loop-ff-timestep.md),
rshunt (not varied), itl4 over the runs' ends, and the DCO bench's own settings, from which the
transistor run's start code comes.
