# logic: a failed M reading threw away the swallows' q16

**Seen.** Logic bench cal_fail_m_keeps_q16 (tt, TDC step 3.5 ps: M = 47.6 codes, over the 37
accepted): cal_fail set and M24 clamped to 296, and the band search's step q16 read 1193 against
16 f_ref / K_f = 1521 (21.6 % short), though the swallows had read it. The design review's row R33.

**Cause.** The gains rebuilt q16 = 1024 M24 / GF from the registers; M24 = q16 GF / 1024 is the
derived reading, so clamping it clamped q16 with it.

**Fix.** With its results the normalisation hands the gains its q16 (passing: 210 to 8191, 1024
M24 / GF over the accepted ranges up to the band step's field) and the M that q16 and GF give,
not clamped (rtl/norm.sv q24, m24_g). rtl/gains.sv keeps both and uses them while NORM_OFF is
clear: q16 is the reading (loaded into the serial divider as its quotient, so q16's next value
comes from the divider's register as before) and alpha and beta take their M, so g stays GF's.
With NORM_OFF, or once M24 or GF is written by the bus or the next normalisation writes GF, the
registers rule: q16 = 1024 M24 / GF as before.

**Run.** cal_fail_m_keeps_q16: q16 1521, alpha 1150 against 4096 x 0.14 x 512 / GF = 1151. The
planted TDC fault (stage at 4 fins, step x 0.69) on a copy of the ff bench file, model sweep and
bw: before, settle 1.422 us (24 -> 12), two pairs over 1 us; after, 0.962 us (15 -> 13), none;
bandwidth 9.42 to 11.16 MHz, peaking 1.37 dB (model, scratch runs, 2026-12-22). The fault is then
not caught by the settle row at ff by that estimate.
