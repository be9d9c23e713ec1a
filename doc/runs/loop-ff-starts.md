# The ff transistor run from four starts (design review R41)

**What.** `make loop-ff-starts`: bench loop at ff, whole, from four starts of its transistor run
(the settling run and the block runs the same in each), each in its own folder, run here as four
benches side by side (2026-12-22, the tree of commit 39944fa: the fine row of R37 with its bits
spread, the divider's measured apertures, the transistor run's offset of 4 TDC steps at its first
update less the divider's restart error, chgtol 1e-16 in the transistor run; schematic, TDC
without junction areas). CPU is ngspice's for the transistor run alone, four runs sharing eight
cores with two more benches.

| start | restart error | offset put in | div - ref at the ten updates (ps) | ring gain over K_f | dither unit | correction_ok | locked | CPU s |
|---|---|---|---|---|---|---|---|---|
| div late by 4 steps (the bench's own, as CI runs it) | +3.5 ps | +18.9 ps | 22.8 -> -3.2 | 1.000 | 1.018 | 1 | 1 | 2,501 |
| div early by 4 steps | +3.5 | -25.9 | -22.1 -> -7.3 | not read: two levels (128, 129) | 1.041 | 0 | 0 | 2,441 |
| the bench's, the reference 1 ps later | +2.5 | +19.9 | 22.8 -> -3.3 | 1.004 | 1.024 | 1 | 1 | 2,448 |
| the bench's, the reference 1 ps earlier | +4.5 | +17.9 | 22.8 -> -3.3 | 1.000 | 1.027 | 1 | 1 | 2,467 |

Every start went through to its end (48.2 ns) and counted 24 in each of its ten divisions, every
code change moving the ring its own way. With chgtol 1e-15 the bench's own start stopped on its
time step at 17.743 ns (bench loop at ff on commit a203bf2, 2026-12-22), where the earlier design
had stopped with div early (doc/failures/loop-ff-timestep.md).

The early start's loop moved the ring between two levels only (128 and 129: 5995.1 and 5999.3 MHz),
and the gain fit needs three, so its correction reads 0 though the phase moved 67 % of the way and
every change went its own way. The same two-level record at tt with four steps (div early) set the
bench's offset at five steps (commit dc675e6), which these four runs predate: the early
start has not been run with five.
