# The fine unit with its wire loads scaled by its weight: cells compared

**What.** The fine row's unit written as w unit stacks (a 1-fin stack of multiplicity w, the
1-fin junction areas of doc/sizing/junctions.md, `{w*cw}` on each inner net; design review R37),
with four ways of stacking it, then the chosen cell with its enable at 2 fins. Runs: bench dco
(`signoff sim signoff/adpll.toml dco --corner C`, the doubled-wire configuration of
`tools/wire_study.py config` for 2x) on scratch copies of the tree with every device's junction
areas (commit 3b249bc and its variants), 2026-12-22, schematic. K_c / K_f is the sweep's coarse
step over its fine LSB at each tested code (n = 0, 7, 15, 23, 31); fine_dnl the worst of fine0,
fine1, fine2 and dith stepped alone at the 6 GHz code against their weight times the local K_f
(run dco_fine_steps).

**The cells at ss, 1x:**

| unit: enables + data devices (inner nets) | K_f n = 23 | K_c / K_f, n = 0 .. 31 | least overlap | f_high | fine_dnl |
|---|---|---|---|---|---|
| 2 + 3 (4), the old stack | 0.30 MHz | 191 to 524 | 0.49 | 6.69 GHz | - |
| 1 + 3 (3) | 0.42 | 159 to 368 | 0.69 | 6.72 | - |
| 2 + 2 (3) | 1.16 | 98 to 127 | 2.02 | 6.90 | +0.18 |
| 1 + 2 (2), 1-fin enable | 1.52 | 83 to 96 | 2.66 | 6.98 | -0.08 |
| 1 + 2 (2), 2-fin enable (built) | 1.72 | 78 to 83 | 3.07 | 7.05 | +0.07 |

(- : the sweep's fine span fell under a coarse step, so the bench stopped before its fine-steps
run.)

**The two cells of one enable and a data pair at every corner:**

| figure | 1-fin enable: tt / ss / ff | 2-fin enable (built): tt / ss / ff |
|---|---|---|
| f_low, GHz | 2.08 / 1.49 / 2.60 | 2.12 / 1.49 / 2.60 |
| f_high, GHz | 9.29 / 6.98 / 11.42 | 9.39 / 7.05 / 11.56 |
| K_c / K_f at 1x, n = 0 .. 31 | 81 to 87 / 83 to 96 / 71 to 85 | 71 to 76 / 78 to 83 / 68 to 73 |
| K_c / K_f at 2x wires | 98 to 115 / 108 to 126 / 95 to 117 | 86 to 96 / 89 to 105 / 86 to 95 |
| fine0, fine1, fine2, dith over weight x local K_f | 0.86 0.86 0.86 0.88 / 1.05 0.96 0.92 1.05 / 0.96 0.95 0.94 0.97 | 0.94 0.95 0.94 0.97 / 1.02 0.97 0.93 1.07 / 0.88 0.86 0.86 0.88 |
| fine_dnl | -0.145 / -0.08 / -0.06 | -0.06 / +0.07 / -0.14 |
| K_f at the 6 GHz code, MHz | 2.50 / 1.44 / 3.61 | 2.83 / 1.67 / 4.10 |
| dither tone (R25), dBc | -41.0 / -45.8 / -37.8 | -39.9 / -44.5 / -36.7 |

**Choice.** The hand-over takes K_c / K_f of 48 to 127 (the window's width); with 15 % room the
measured ratios must lie in 56 to 110. With the 1-fin enable the ratio reached 126 at ss with
doubled wires; with the 2-fin enable the extremes over the corners and both wire loads are 68
and 105, inside with room, at no change to the logic. The price is K_f: the dither tone from the
modulator as built, before the loop's high-pass, is over the plan's -40 dBc at tt (by 0.1 dB) and
at ff (by 3.3 dB), as it was at ff before (-38.3 dBc); a K_f small enough for ff (about 2.8 MHz at
its 6 GHz code) puts K_c / K_f near 150 at ss with doubled wires, past the window. dither-tone in
signoff/pending keeps it, with this trade.

**The bits spread (built).** The transistor run at tt with the 2-fin cell read the ring's gain over
fine + dith 1.45 of K_f: the low five bits and the dither unit on stage A->B moved the ring about
10 % less a fin than the spread bits, and each carry into bit 5 and up came 4 LSB short
(doc/failures/dco-fine-small-bits.md). With every bit of 4 LSB or more spread over the three
stages (bench dco, the tree of commit a203bf2, 2026-12-22):

| figure | tt | ss | ff |
|---|---|---|---|
| f_low, GHz | 2.12 | 1.49 | 2.60 |
| f_high, GHz | 9.40 | 7.05 | 11.56 |
| least overlap | 3.39 | 3.11 | 3.55 |
| K_c / K_f, n = 0 .. 31 | 70.5 to 75.1 | 77.6 to 82.0 | 67.4 to 71.9 |
| fine0, fine1, fine2, dith over weight x local K_f | 0.99 0.99 0.99 1.02 | 1.11 1.05 1.03 1.14 | 1.00 0.99 1.00 1.01 |
| fine_dnl | +0.02 | +0.14 | +0.01 |
| K_f at the 6 GHz code, MHz | 2.85 | 1.69 | 4.17 |
| dither tone, dBc | -39.8 | -44.4 | -36.5 |

Carries at code 15, tt (a scratch run of the DCO with the bench's drivers): 95 + dith 6012.57 MHz
against 96 6012.62, 63 + dith 5917.07 against 64 5917.14, 127 + dith 6104.23 against 128 6104.13
(before the spread: 6001.01 against 6012.73, 5905.61 against 5916.94, 6094.28 against 6104.33).

With doubled wires (bench dco on the doubled-wire configuration, ss, the same tree): K_c / K_f 91
to 104, f_high 6.33 GHz; fine0, fine1, fine2 and dith 1.28, 1.14, 1.08 and 1.35 of their weight
against the local K_f (0.99 MHz at n = 30, a 64-LSB step of the two largest bits): fine_dnl +0.35,
over the row's 0.15 there (the study's figure, not a row). Not run at 2x at tt and ff with the bits
spread.
