# loop: the loop bench over the CI budget

**Seen.** The loop bench as first landed took over an hour a corner: the settling run ran 110
reference cycles with backward Euler (gear order 1) and chgtol 1e-17, at well over 100 CPU s a
cycle, and the transistor run 16 cycles (reset, the preset walk, the divider's restart, ten
updates) with gear order 2 and chgtol 1e-17 at several minutes a cycle. `make lock` at tt was
stopped by the bench's own 80-minute limits with no loop figure printed.

**Cause.**
- Backward Euler had gone in to get the settling run past a stop on its time step at 40 to 63 ns
  (the TDC's samplers deciding near balance once the loop is locked). Order 1 needs many more
  time points for the same truncation error; the stop itself came from a free step running past
  the samplers' regeneration, which a 10 ps largest step prevents, at order 2 or with trap.
- chgtol 1e-17 made the step control follow charge an order of magnitude finer than the 0.15 fF
  wire loads need (1e-16 sees them; doc/failures/tdc-loop-timestep.md). In the transistor run
  the DCO's 3 ps largest step already sets most time points, so 1e-15 is enough there.
- The settling run's length was fixed at 110 cycles whatever the lock time; the transistor run
  spent six of its sixteen cycles on reset, the walk and the restart.

**Fix.**
- Both runs use trap: the settling run with chgtol 1e-16 and a 10 ps largest step, the transistor
  run with chgtol 1e-15 and a 3 ps largest step.
- The settling run stops LOCK_AFTER = 8 reference cycles after lock rises (120 cycles at most);
  the stop is an ngspice `stop when` on the lock flag delayed by a bench d_buffer, and the bench
  checks that lock held for those cycles.
- The transistor run starts in lock (doc/failures/loop-transistor-run-judgement.md): two blanked
  updates and ten tracking ones, about twelve reference cycles in all.
- Each run's CPU seconds are those of its own ngspice process (wait4), printed as cpu_settle_s,
  cpu_tran_s and per reference cycle; .ci/run prints its wall and CPU minutes.

Checked at tt (doc/runs/solver.md): the settling run stops with chgtol 1e-15 or a 20 ps step;
the transistor run's codes change with a 4 ps step or chgtol 1e-14, and also with the tighter
chgtol 1e-16, which moves its DCO 0.11 % faster: its codes are solver-bound at one code.

**Runs.** Bench loop at tt (`make lock`), 2026-12-20; figures in the README's table.
