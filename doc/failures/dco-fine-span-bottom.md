# dco: the fine row spanned under two coarse steps at the bottom of the range

**Seen:** 4 x 8 matrix, fine LSB a one-fin four-high pull-down on stage A->B only (the first
pass's one-edge fine unit, 8 bits), tt, bench dco (scratch runs): K_f 2.2 MHz near 6 GHz but
1.6 MHz at n = 0, where the coarse step is 291 MHz: overlap 1.40 at n = 0, 2.19 at n = 15. A
stronger LSB on the same edge (one data device: 3.7 MHz near 6 GHz) still gave only 1.97 at n = 0.
At n = 0 the secant K_f was 5.9 MHz over the first 32 codes, 3.5 over 128 and 2.4 over 255.

**Cause:** two things. (1) The step at the bottom is set by the range, not by the unit: with 32
equal units, K_c(0) = f_low x unit/base = (f_high/c - f_low)/32, about 250 to 290 MHz for the
range R6 asks (c, the compression at the top, about 0.9). (2) On one edge of six, the fine row
must carry about 1.7 times the base's current on that edge to move f by two bottom steps, and
that edge saturates (its delay falls as 1/(1 + x)): the span grows far less than the LSB count,
and the bench's preset, taken from the 255-code secant, missed 6.0 GHz by 146 MHz.

**Fix:** the three large bits are spread evenly over the falling edges of all three stages (a
third of the current on each edge), and the LSB weakened to two enable and three data devices in
series: K_f 2.7 MHz at n = 0 and 2.65 at n = 15, overlap 2.62 and 2.76 (scratch sweep, tt). The
matrix unit also went from 8 / 16 / 16 fins to 5 / 10 / 10 with the base at 36 / 72, which keeps
the range and brings K_c near 6 GHz to about 240 MHz.
