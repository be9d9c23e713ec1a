# logic: the first K_c / K_f point saturated at ff with the old typical-corner strap

**Seen.** Bench loop at ff with the fine unit of one 2-fin enable and a data pair (scratch run,
2026-12-22, schematic blocks, the model's cold start on the bench's parameter file): cal_fail 1,
nm_fail 1, the first point's ratio read as 0 (kckf_read 0, clamped to 48) against 67.8 from the
law; M and g_f read right (26.25 codes against 26.13, 0.426 against 0.431). The bench stops there.

**Cause.** The first point forces one hand-over with the ratio in use, the register KCKF, whose
reset value was the old typical corner's 91. The new fine row reads K_c / K_f 68 to 73 at ff, and
K_f near 6 GHz 4.1 MHz: the forced move left 23 LSB x 4.1 MHz = 94 MHz of frequency error, about
60 ps of phase a reference cycle against the TDC's +-100 ps (6.4 ps steps). The error ran to the
TDC's end within two cycles, the settling window saw it saturated, and the reading was voided as
saturated on the small side. At tt and ss (ratios 72 and 81, K_f 2.8 and 1.7 MHz) the same
strap left 19 and 10 LSB, 54 and 17 MHz, and passed.

**Attempts** (the model with the Verilated logic: adpll_model cold on the bench's ff file, and
the logic bench over its cases; scratch builds, 2026-12-22):

| KCKF_RST (M24_RST, GF_RST) | ff cold start, kckf_read | logic bench |
|---|---|---|
| 91 (182, 123), as it was | 0: cal_fail | every case passes |
| 72 (165, 114), the typical corner's new readings | 68 | cold_ss M 15.0 codes against 16.5; cal_fail_m_range kept a saturated ratio (127 against 92) |
| 80 (165, 114) | 68 | cold_ss 15.1; gear_low_gain_gf15 settled in 1.57 us |
| 80 (182, 123) | 68 | cold_ss 15.4 (7 % off, 6 % allowed) |
| 84 (182, 123) | 68 with the TDC of 6.4 ps steps; 0 with the TDC of 5.6 ps (without its junction areas) | every case passes |
| 78 (182, 123), built | 67 | cold_ss 14.9 |
| 78 with 16 swallows (NSW) | 67 | no cold start locked within 40 us |

**Fix.** KCKF_RST is 78, near the low end of the ratios read over the corners and both wire loads
(67 to 104): the corner with the largest K_f (ff, 4.2 MHz near 6 GHz) has the smallest ratio and
the least room in LSB; ss with doubled wires (104, K_f 1.05 MHz) is 26 LSB off, 27 MHz. M24_RST and
GF_RST stay as they were: normalisation replaces them.

**Left.** The logic bench's case cold_ss (the typed-in ss file of the first-cut DCO, K_c / K_f
106) reads M 14.9 codes against 16.5 at seed 2 with this strap, over its 6 %: the swallows'
reading moves with the ratio that the hand-overs before normalisation use. The case stays in as a
listed miss (logic-listed-misses in signoff/pending). The first point tolerates an in-use ratio
about 12 LSB off at ff's K_f; a first point that retries from the side its saturation shows, or a
ratio estimated before the forced move, would end the strap's part.
