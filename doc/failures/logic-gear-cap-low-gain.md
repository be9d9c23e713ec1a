# logic: the gear's alpha capped below the ungeared one at a small g_f

**Seen.** Logic bench gear_low_gain_gf15 (a file whose g_f, 0.0305, normalisation reads as GF 16
or 17, at the bottom of its range): the settle row over the 156 pairs read 1.214 us (23 -> 12),
six pairs over 1 us; the geared pull-in's phase overshoot 116 % in the mean over 152 steps.
gear_low_gain_ss_wire2x (GF 27) settled within the row (0.862 us) but with 90 % of overshoot.
The design review's row R31.

**Cause.** The gear took min(2 alpha, GCAP N), GCAP = 263 sized for a <= 0.6 at the largest g
before normalisation (0.39 at ff). alpha = 4096 a / g grows as g falls, so under GF 46 the cap
bound: at GF 27 the geared a was 6312 x 0.053 / 4096 = 0.081 against the ungeared 0.14, at GF 16
0.048, while beta still went x 4: the geared loop had a fraction of its damping.

**Fix.** rtl/gains.sv computes the gear's alpha with each set of gains and publishes it with
alpha and beta (a register, so the filter's product no longer waits for the cap's product and
comparison): 2 alpha once the gains are normalised (GF a passing g_f reading and NORM_OFF clear),
so the geared loop keeps the ungeared one's damping (2 a, 4 b) at any g; capped at GCAP x N (the
set's N) only where they are not: the straps, a GF written by the bus, NORM_OFF, a failed g_f
reading. The filter takes it 16 bits wide (2 x 19,600 at the smallest accepted g).

**Run.** gear_low_gain_gf15: settle 0.966 us (23 -> 12), none over 1 us, overshoot 3 % mean;
gear_low_gain_ss_wire2x: 0.678 us, 4 %. Unit bench rtl_gains: 6312 at GF 15 on the straps, 39118
once the normalisation writes it.
