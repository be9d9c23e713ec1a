# dco: the DCO bench does not finish within the bench's 20 minutes

**Seen:** `signoff sim signoff/adpll.toml dco --corner tt`: "the command of bench dco had not
finished after 20 minutes". The same sweep deck run alone took 31.7 min at tt (8.95 ns, 9,347
time points, with a second run on the other core) and 29.6 min at ss (10.9 ns).

**Cause:** the full DCO with its bias block, 40 kit control buffers and kit loads is about 3,700
BSIM-CMG devices and 10,000 nodes; at the 1 ps step that ASAP7 needs (dco-timestep-abort.md) it
simulates at 140 s per ns alone on one core (run dco_6g at tt: 1.47 ns in 206 s), 160 to 210 s
per ns with a second run beside it. The overlap row needs fine and coarse steps at several codes,
and each takes a settling time (vdd_dco, tau 0.14 ns) and a whole period (0.46 ns at the bottom).

**Fix (partial):** one transient for all codes in rising order (no restart), whole periods on both
edges (1.5 periods a segment), settling of 0.2 ns after a step and 0.5 ns after a jump, four
overlap codes (the bottom, row boundaries 16 and 64, the top) in place of all eight boundaries.
The bench still needs about 30 minutes a corner: its minutes in signoff/adpll.toml must be raised
(40) or the bench will time out; the matrix was not shrunk.

**Second pass (the fix):** the matrix shrank to 4 x 8 units with an 8-bit fine row (945 devices,
about 1,000 with bias, drivers and loads; doc/failures/loop-simulation-time.md), and the bench was
rebuilt for time: no uic and `rshunt=1e12` (the operating point in 5 s, not 37 s:
dco-op-source-stepping.md); the kit drivers are INVx2 cells from the CDL view; the sweep runs from
the top of the range down, its start and first settling at the shortest periods; each window is
1.3 periods of a frequency estimated a little low, counted on the three ring phases' six edges (a
whole period of one of them lies in any 7/6 of a period); settling 0.2 ns after a change of one or
two units, 0.4 ns after a jump of 7; a 3 ps largest step (dco-timestep-abort.md). The sweep is
9.3 ns at tt, 11.4 at ss, 8.5 at ff, and the bench runs 2 to 3 minutes a corner on one core
(runs dco_sweep and dco_6g; about 10 ms a Newton iteration, 4.3 iterations a time point).
