# outbuf: slow rising edge at ss with equal nmos and pmos fins

**Seen in:** the outbuf bench at ss (run outbuf_ss), first sizing 1/1, 5/5, 22/22 fins (nmos/pmos
per stage): outbuf_rise_ps = 40.6 against outbuf_fall_ps = 31.6, outbuf_duty_pct = 48.2; at tt
rise 23.5 ps, fall 19.6 ps, duty 49.6 %.

**Cause:** equal fins balance t_pHL and t_pLH at FO4 (sizing tables, inverter delay, headline),
but the last stage drives 20 fF, about 174 one-fin inputs, where the edge is set by the drive
current alone. A pmos_lvt fin carries 1.35x (tt) to 1.49x (ss) less than an nmos_lvt fin at the
same overdrive (sizing tables, gm/ID, +0.20 V), so out rose half as slowly again as it fell, and a
40 ps rise is half of the 83 ps half period at 6 GHz.

**Fix:** last stage 28 nmos / 36 pmos fins (ratio 1.3 from the gm/ID table) and one pmos fin more
in stage 2 (5/6), so the taper stays near 5.6 a stage. Power is set by the 20 fF load
(0.059 mW), so the larger stage costs 0.007 mW. After: rise 17.0 / fall 17.0 ps at tt,
28.3 / 27.0 ps at ss, duty 49.6 % (tt), 48.8 % (ss), 49.9 % (ff).
