# logic: the line of q16 read 3,555 for 1,507 when its low point was the higher

**Failure.** Model, typed-in tt file (flat K_f), task bw once the gains took q16 from the line:
28.9 to 30.8 MHz at every N but 12 (sweep 3.1 us). The line gave q_n = 3,555 with q16 = 1,507 at
N = 24 and 1,514 at N = 12.

**Cause.** rtl/sequencer.sv's q_at mixed unsigned operands (the 12-bit q16 and qlo, zero-extended)
into a signed expression: with qlo above qhi the slope is negative, and the unsigned context
made `>>>` a logical shift of a negative product. The bench files never showed it (K_f there
rises toward the low codes, so qlo is below qhi); the band search's own use of the line had
carried the same error on a flat K_f and recovered through its windows.

**Fix.** Every operand of the line signed ($signed of the zero-extended codes). Logic bench
gains_over_n_tt (flat K_f) checks the gains over N against K_f's slope.
