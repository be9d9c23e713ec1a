# DCO: f_high at ss under its 10 % margin once the devices carry junction areas

**Seen.** With junction areas and perimeters on every device (doc/sizing/junctions.md), bench dco
(schematic, 2026-12-22, branch of commit ed07c6d) read f_high 6.54 GHz at ss, 9.1 % over the
specification's 6.0 GHz, against 7.72 GHz without junctions; tt 8.69 (10.09), ff 10.63 (12.10).
K_c and K_f fell with it (K_f at n = 15: 2.07 / 1.48 / 2.63 MHz at tt / ss / ff, against 2.63 /
1.90 / 3.27), K_f more than K_c, so K_c / K_f near the 6 GHz code at ss rose to about 103 (the
normalisation accepts 48 to 127).

**Cause.** Each phase carries about 25 fF of drain junction at 0 V (the estimate of the junction
note), mostly from the 31 units' and the base's output devices, which load the ring whether a
unit is on or off.

**Attempts** (bench dco at ss, scratch copies):

| change | f_high ss | K_c n = 23 | K_f n = 23 | K_c / K_f | model cold start at ss |
|---|---|---|---|---|---|
| none (junctions only) | 6.54 GHz | 140.2 MHz | 1.298 MHz | 108 | - |
| units' enables 6 fins (5) | 6.88 GHz | 149.3 | 1.281 | 117 | cal_fail 1 |
| base's enables 44 fins (36) | 6.63 GHz | 139.9 | 1.293 | 108 | cal_fail 0 |

(The cold starts: the model on the loop bench's ss parameter file with the DCO's law refitted to
each sweep's codes 23, 24 and 31; a scratch run, not a bench.)

**Fix.** The base's enable devices at 44 fins: f_high at ss 6.63 GHz, 10.5 % over 6.0 GHz, with
K_c and K_f unchanged; f_low at ff 2.33 GHz (2.15 before), under the 3.0 GHz limit. The units'
wider enables would give more margin but raise K_c / K_f toward the normalisation's limit.
