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

**Why not attempt 1.** The specification puts 0.15 fF on every net, inner stack nodes too: removing
the loads is not a fix. A bit of w fins is w unit stacks, each with its own inner nets and their
wire loads; one stack of w fins with w x 0.15 fF on each inner net is the same circuit.

**Attempt 2 (scratch copies, bench dco at ss on the junction netlists, 2026-12-22).** The unit
written as a 1-fin stack of multiplicity w (`m={w}`, the 1-fin junction areas, `{w*cw}` on each
inner net), four cells (doc/runs/dco-fine-unit.md):

| unit (enables + data devices, inner nets) | K_f n = 23 | K_c / K_f over n = 0 .. 31 | f_high |
|---|---|---|---|
| 2 + 3, 4 (the unit as it was) | 0.30 MHz | 191 to 524 | 6.69 GHz |
| 1 + 3, 3 | 0.42 | 159 to 368 | 6.72 |
| 2 + 2, 3 | 1.16 | 98 to 127 | 6.90 |
| 1 + 2, 2 | 1.52 | 83 to 96 | 6.98 |

With every bit scaled by its weight, the old unit's four inner nets, each with a fin's worth of
wire on a 1-fin device, slow every bit as they slowed fine0 and the dither unit: K_f fell to a
quarter of its value and the fine row no longer spans a coarse step. Fewer inner nets: the cell
of one enable and a data pair (two inner nets) reads fine0, fine1, fine2 and dith at 1.05, 0.96,
0.92 and 1.05 of the local K_f at ss (0.86 to 0.88 at tt, 0.94 to 0.97 at ff): the bits scale
with their weight.

**Attempt 3.** With doubled wires its K_c / K_f rose to 126 at ss (n = 31), against the
hand-over window's 127, with no room; the enable at 2 fins (the data pair at 1) takes the
inner nets' wire down against the drive: K_c / K_f 68 to 83 at 1x over the corners, 89 to 105
at ss with doubled wires, inside 48 .. 127 with 15 % room, fine_dnl within 0.14.

**Attempt 4: the carries.** The loop bench's transistor run at tt with that cell read the ring's
gain over fine + dith at 1.45 of K_f: the same level 96 read 6001 and 6013 MHz in two intervals.
A scratch run of the DCO at code 15 (tt) read 95 + dith 6001.01 MHz against 96 6012.73, 63 + dith
5905.61 against 64 5916.94, 127 + dith 6094.28 against 128 6104.33: every carry into bit 5 and up
4 LSB short. The low five bits and the dither unit (32 LSB) sat on stage A->B, whose input phase a
carries all their data gates; a fin there moved the ring about 10 % less than a fin of the bits
spread over the three stages. fine0, fine1 and fine2 measured against the local K_f (0.94 at tt)
showed it only in part: the row fine_dnl steps each bit alone, and the carry sums 31 of them.

**Fix.** analog/dco_fine.sp: a unit of one 2-fin enable at the rail and a 1-fin data pair, two
inner nets with their own wire loads, multiplicity w; the dither unit is fine0's cell, on fine0's
stage. analog/dco.sp: every bit of 4 LSB or more spread over the three stages (84, 87 and 85 fins a
stage); fine1 on B->C, fine0 and dith on C->A. The same scratch run then read 95 + dith 6012.57
against 96 6012.62 MHz, 63 + dith 5917.07 against 64 5917.14, 127 + dith 6104.23 against 128
6104.13. Bench dco runs dco_fine_steps at the 6 GHz code (row fine_dnl): 0.02 at tt, 0.14 at ss,
0.01 at ff.

**Left.** The larger K_f raises the dither tone at ff (design review R25; dither-tone in
signoff/pending): a smaller K_f trades against the hand-over window's width.
