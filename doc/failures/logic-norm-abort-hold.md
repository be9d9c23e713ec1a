# logic: EN low or HOLD in the normalisation left its offset, swallow and wave on

**Seen.** EN low for 4 cycles 100 cycles into NORM (logic bench norm_abort, tt): the cold start
over ended with cal_fail set. HOLD written
while the g_f wave ran (norm_hold): the output sat 7,024 ppm from 6 GHz for the 2 us held, the
wave's +-16 LSB frozen on the fine word.

**Cause.** norm started on a one-cycle pulse and had no way back to idle but its own end: left
by the sequencer, it ran on (its error offset applied through the restart) and was busy when the
next start pulse came, so that pulse was lost. HOLD froze its state, outputs included.

**Fix.** norm takes a level, run (the sequencer's next state is NORM): while idle and run it
starts; when run falls it is idle the next cycle, and the wave, swallows, forced hand-overs and
writes are zero in that cycle. HOLD zeroes the same outputs and restarts the measurement in
progress after it (the correlation from its settling, the swallows from the wait before them,
K_c / K_f from its first average); the filter is frozen meanwhile, and held in the wave, the wait
after it or the swallows the integrator is set back to its level before the wave (i_load, i_val),
since the wave's random walk and a swallow's recovery move it (the cold-start hold case read 860
ppm at 6 GHz in the wait after the wave before it). Both cases pass (the output within 1,000 ppm
while held, cal_fail 0 after), and the hold case at every normalisation state within 100 ppm; the
unit bench rtl_norm drops run in the wave and in the swallows and holds in the wave, a swallow's
window and the ratio's average.
