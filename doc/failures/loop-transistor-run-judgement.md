# loop: a correct transistor run read as unlocked

**Seen.** The first transistor run (reset, preset walk, divider restart, ten updates; tt, trap,
chgtol 1e-15) counted 24 in all ten intervals and its fine code went 89, 78, 74, 74, 76, 78, 80,
81, 82, 82 while e went -8, -10, -10, -8, -6, -4, -3, -2, -2: the loop corrected. The bench
still printed lock 0, on three counts:
- the sign of the correction was judged as sign(fine[end] - fine[0]) against mean(e): as the
  error shrinks, the proportional part relaxes faster than the integrator grows, so a correct
  loop reads the wrong sign;
- the count was empty: the record's last div edge fell after its last ck edge, and the count
  raised on it;
- the spur was fitted over the whole pull-in (-34.9 dBc), which is the restart's phase error
  being corrected, not a spur.

**Cause.** The run started from the divider's restart, whose first edge lies anywhere in a
window one T_dco wide (up to 12 codes at tt), and the bench judged it as if it started in lock.

**Fix.**
- The run starts in lock: the logic's co-simulation wrapper sets its registers at time zero
  (LOCKED, restart low, the matrix, integrator and fine code at the corner's preset), as .ic
  sets the ring's kick and the divider's held state; a short first run of the same deck gives the
  ring's ck edges, and the reference's first edge is placed so that the divider's release is
  taken mid-window.
- The correction is judged on the integrator, read back from the logic (dbg_i, 1/16 LSB), over
  the updates without a hand-over: its summed move must have the sign of the summed error.
- Div edges after the last ck edge are left out of the count.
- The spur is fitted over the trailing run of updates with |e| <= 4 only.

Tests: tests/test_loop.py (the ringing sequence e = 12, 11, 8, 3, -2, -5, -7, -8, -8 reads right,
a swapped integrator reads wrong, a hand-over is left out, a stepped clock reads as a spur only
over its pull-in).
