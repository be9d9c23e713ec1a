# logic: one K_c / K_f for the whole coarse range

**Failure.** After a step 24 -> 12 the first hand-over near 3 GHz left 15 codes of phase error
(logic bench `step_24_12_handover`, tt; 16 codes with the ff file, 15 with the measured tt and ff
files, 4 with ss).

**Cause.** The ratio was stored at the 6 GHz code (91 to 92 at tt) and used at every code; at
coarse 2 to 3 it is about 102 (typed tt file), 97 (measured tt), 105 to 108 (typed ff). The
learning in lock corrects it only after a hand-over has been made with the wrong value. One LSB
of ratio error leaves about 2.6 MHz after the move, 1 to 2 codes: within 2 codes needs the ratio
to about +-1 LSB (the model, KCKF written from 90 to 110 before the first hand-over at N = 12:
the error is 2 codes only at 102).

**Fix.** A line through two measured points (kc_line): the normalisation's at N = 24 and a second
one the cold start measures at N = 12 (integrator averaged, one unit moved by a band search that
makes no other move, so the counter pulls the loop in however far the stored ratio is off, lock,
integrator averaged again). Each move takes the ratio at its half unit, in 1/16 LSB, in the
hand-over and in the band search's moves. A first try forced the move with the loop closed, as the
normalisation does: with the ff file the stored 87 against 107 left 66 MHz (2.2 %) and the loop
slipped cycles for good. The learning in lock moves the nearer point. NORM_OFF keeps KCKF alone.

**Run.** `build/model/logic_bench`: `step_24_12_handover` at tt, ff and the three measured files
pass (19 cases, 0 failures); the cold start is about 2 us longer.
