# DCO: the fine row's small bits and the dither unit move the ring under K_f

**Seen.** The loop bench's transistor run, judged on the ring (doc/failures/loop-correction-by-construction.md),
read the ring's gain over fine + dith at 0.69 of K_f at tt and 0.57 at ss, the dither unit alone
0.40 and 0.17 (clean-clone CI runs of commits 5365347 and 28fcc58). A scratch run of the DCO at
its 6 GHz coarse code (bench dco's own short-run deck, windows of 20 periods, 2026-12-22) read,
at tt (n = 15), fine 82 to 88 with dith 0 and 1:

| fine | 82 | 83 | 84 | 85 | 86 | 87 | 88 |
|---|---|---|---|---|---|---|---|
| dith 0, MHz | 5997.46 | 5998.53 | 6002.72 | 6003.77 | 6006.20 | 6007.20 | 6013.17 |
| dith 1, MHz | 5998.51 | 5999.53 | 6003.75 | 6004.75 | 6007.18 | 6008.19 | 6014.15 |

fine0 and the dither unit moved it about 1.0 MHz against K_f 2.63 MHz, and the steps at the
carries 4.2 and 6.0 MHz; at ss (n = 23, fine 97 to 102) fine0 and dith about 0.42 MHz against
1.90, carries 1.7 and 3.2 MHz.

**Cause.** Each fine unit (analog/dco_fine.sp, w LSB units in parallel) carried a wire load cw
on each of its four inner nodes whatever its width: on the one-fin units of fine0 and dith that
load is large against the devices, and the unit pulls its phase less than one w-th of the wider
ones. The nodes are the stack's uncontacted inner diffusions, with no wire on them in a layout.

**Attempt 1 (commit 3b71146, reverted by the commit after it).** No wire load on the fine units'
inner nodes. The same scratch run then read, at tt, a step of 2.59 to 2.70 MHz for every fine
code and for dith (5975.22 at fine 82 to 5993.51 at fine 88 with dith); at ss 1.79 to 1.93 MHz
(5977.78 at fine 97 to 5988.80 at fine 102 with dith). In its clean-clone CI run (2026-12-22,
32.0 minutes wall) the loop bench's transistor runs then locked at tt and ss: the ring's gain over
fine + dith 0.90 and 0.98 of K_f, the dither unit 0.97 and 0.95, div - ref 32.1 -> 9.7 ps and
-29.5 -> -12.3 ps, static_phase 12.30 and 17.71 ps, model_overshoot 0.03 and 0.36 %. But bench
dco's sweep at ff stopped on its time step ("Timestep too small") with the inner nodes bare, and
bench model at ff with it, so the sign-off failed; the change was reverted.

**Next.** The inner nodes want their real capacitance, not a wire's: the devices' junction areas
(commits ed07c6d to eafbd33, recorded in the history, not applied; doc/runs/junction-areas-first-look.md)
give each a junction in proportion to its fins, which should keep the bits in proportion and
give the solver a capacitance at every node. Not run yet with the wire loads removed.
