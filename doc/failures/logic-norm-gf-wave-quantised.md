# logic: the g_f correlation read a fifth of g at 0.06 (a wave under one TDC code)

**Seen.** With every wire load doubled at ss (tests/cases/model_ss_wire2x.params: TDC step
16.2 ps, K_f 21 % lower, g_f 0.057), the normalisation's correlation read GF 6 (g 0.012, below
any range), also with the accepted ranges widened; at tt, ss and ff it read 3 to 5 % high.

**Cause.** The +-16 LSB square wave of period 4 moves the phase by g x 16 = 0.9 codes peak to
peak at g 0.057: in the model, which has no DCO noise, the locked phase sat inside one code of
the 16.2 ps TDC and e hardly moved with the wave. A periodic signal under a code is read through
the rounding at one fixed point, not averaged over it.

**Fix.** The wave's sign comes from a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1) at +-8 LSB: its
random walk spreads the phase over several codes, so the rounding averages out, while the phase
stays inside the line up to g 0.5; the word's level is taken out of the correlation (u2 + u3 -
2 u_ref). More than 128 of the 1,024 cycles at the TDC's ends void the reading (g over the
range). Cold start, g_f read against the file's: tt_bench 0.242 / 0.240, ss_bench 0.117 /
0.116, ff_bench 0.408 / 0.407, ss_wire2x 0.0586 / 0.0570, ff_short 0.449 / 0.452 (seed 1; within
2.9 % over seeds 1 to 4 and the eight files). GF is written as soon
as it is read, so the swallows and the K_c / K_f hand-over run on the normalised loop (at
ss_wire2x the strap's gains are four times under it, and the hand-over's error saturated there).
