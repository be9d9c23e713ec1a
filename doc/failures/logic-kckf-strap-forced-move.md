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

**Fix.** KCKF_RST is 84, the middle of the ratios read over the corners and both wire loads (68
to 105, doc/runs/dco-fine-unit.md): the forced move's error stays within 17 LSB. Scanned on
the model (adpll_model cold on the bench's ff file, and the logic bench): 91 and 87 fail at ff
(kckf_read 0); 84 reads 68 (kckf_lo 70), cal_fail 0, and the logic bench passes every case. The
straps at the typical corner's new readings (M24 165, GF 114, KCKF 72) failed two logic-bench
cases on the typed-in files: cold_ss read M 15.0 codes against 16.5 (seed 2; the swallows'
reading spreads over about +-5 % with the seed's noise, and a strap moves where in that noise
the reading falls) and cal_fail_m_range kept a saturated ratio (127 against 92: 20 LSB off with
a 3.5 ps TDC step); with KCKF 80 and the old M24 and GF, cold_ss read 15.375 (7 % off, over its
6 %). M24_RST and GF_RST stay as they were: normalisation replaces them.

**Left.** The first point tolerates an in-use ratio about 17 LSB off at ff's K_f (4.1 MHz near
6 GHz); the ratio's spread over the corners and wires (68 to 105) is close to twice that. A
first point that starts from a ratio estimated in the band search, or a smaller forced step,
would remove the dependence on the strap.
