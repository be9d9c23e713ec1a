# loop: the TDC's zero in the settling run is half a step off the TDC bench's

**Failure.** In the settling run at tt (2026-12-22), the logic's decoded e over the 32 locked
cycles is explained by the TDC bench's 32 thresholds only when they are moved by -3.72 ps
(tdc_loop_offset_ps; every cycle explained, tdc_loop_misfit_ps 0; the shifts that fit as well
span 0.89 ps, -4.16 to -3.27 ps). Half a TDC step is 3.65 ps: the run's e = 0 bin is centred at
-4.97 ps of measured div - ref (tdc_loop_zero_ps), the bench's at -1.25 ps. Before this change
the model's TDC and the static error took the bench's zero as it is, so both were off by that
much in the loop.

**Cause.** Not traced to one device. The thresholds are the delays between the TDC's ref and
div port crossings at which each sampler flips, and they depend on what drives and loads those
ports: the TDC bench drives both from 15 ps source edges through 100 ohm into kit BUFx2 cells on
their own supply, with a flip-flop D pin on each q and four CLK pins and 20 um of wire on ckr; the
settling run drives ref through 100 ohm and two kit inverters (INVx2, INVx4) from 20 ps edges,
div from the behavioural divider's bridge through a kit BUFx4 on the TDC's own supply, with
0.5 fF on each q and the logic's input bridges on ckr. The shift is inside the 3-sigma mismatch
offset (7.43 ps at tt) that the static_phase row already adds.

**Fix.** The loop bench no longer assumes the TDC bench's zero: it reads the zero where the
run's own TDC puts it (the fitted shift, printed with its misfit and span), uses it as the static
error and as the final value of the step's comparison, and gives the model the thresholds with
the same shift. The row static_phase now carries the offset: static_ps -4.97 ps, spe_ps 12.40 ps
at tt (20 ps limit).

**Run.** `make bench-loop-tt` on commit f794509, its files re-read with the corrected read of
the logic's e (the run record "Loop bench: the settling record's length at tt"); ss and ff not
run.
