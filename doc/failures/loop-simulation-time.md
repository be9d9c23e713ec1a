# loop: the closed loop on transistors too slow to simulate at the planned size

**Seen.** The planned blocks came to about 4,700 BSIM-CMG devices (DCO 3,430 with an 8 x 16
matrix and a 7-bit fine row, TDC 926 with a 64-step line, divider 271, bias, output buffer and
the kit buffers of the controls). A 101-stage inverter ring on the kit's models (tt, trap,
2 ns) took 7,448 Newton iterations over 2,012 time points and 17.7 s of model evaluation: about
12 us per device evaluation and 3.7 evaluations per time point. A ring at 6 GHz needs a time
point every 2 to 3 ps, so ten reference cycles (40 ns) of the whole loop would take about two
hours a corner; the settling run, with the 64-step TDC on transistors, about 30 s a reference
cycle. (Runs: a 101-stage ring deck and the settling deck at tt, kept out of the tree.)

**Cause.** The plan's budget (design review R9) counted devices but not the cost of one
BSIM-CMG evaluation through OSDI, which dominates (the matrix solve is under 1 % of the time).

**Fix (the architecture's own trade).** Cut devices where it costs the rows least: a 4 x 8
matrix (32 units of four times the drive, K_c about 220 MHz at tt) with an 8-bit fine row
(K_f still about 2 MHz, so the fine span of 255 K_f still covers two coarse steps and the dither
tone of R8 is unchanged), and a 32-step TDC (e in -16..+15, zero at tap 16). The smart shifter
moves at most 7 units an update (one row wrap at most). The behavioural DCO of the settling run
gives its clock as a digital node, so that the analog time step is set by the TDC alone.
