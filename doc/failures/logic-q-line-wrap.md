# logic: the line of q16 through N = 12 and 24 wrapped past a difference of 1,023

**Seen.** The clean-clone CI run of commit 02394d4 (2026-12-23; the fine row of tristate units):
bench model at ss stopped because the model's jitter task with the DCO's noise alone (the
modulator ideal, seed 1) did not lock within 40 us, and every row of bench model at ss went
unmeasured. A scratch trace of that cold start: after the second K_c / K_f point at N = 12 (5
units), the step back to N = 24 set its fine target to 853 LSB and moved 9 units, where it needed
about 20; four counter windows of halved corrections crept from 14 to 19 units and TRACK slipped
cycles, over and over. With the same logic, the logic bench's new case gains_over_n_ss_tristate
(seed 15, normal dither) did not lock at its cold start either.

**Cause.** The band search and the gains take q16 at N on a line through the swallows' readings
at N = 12 (qlo) and N = 24 (qhi). Its product (qhi - qlo) x 2731 x (N - 12) was kept to 26 bits
and its offset to 11, so the line wrapped once qhi - qlo passed 1,023, which its comment called
far outside K_f's slope. The fine row of tristate units has K_f 1.8 times larger at the 3 GHz
code than at 6 GHz at ss (3.0 against 1.7 MHz): qhi about 2,440, qlo about 1,360, a difference
of about 1,080, and the readings' noise took some cold starts over the edge.

**Fix.** rtl/sequencer.sv: qhi - qlo held to +-2047 before the product (past it the line keeps
that slope), the product in 28 bits and the offset in 12. The logic bench has the ss parameter
file of that CI run (tests/cases/model_ss_tristate.params) and three cases on it: cold_ss_tristate,
cold_ss_tristate_ideal (the modulator ideal, seeds 1 to 4) and gains_over_n_ss_tristate. Before
the fix cold_ss_tristate_ideal failed at seed 1 and gains_over_n_ss_tristate at its cold start;
after it all three pass, and the model's jitter tasks on that file run (jitter 2.52 ps with every
source, 2.54 with the DCO's noise alone).
