# logic: the normalisation's offset step threw the phase past the TDC's end at ss

**Seen.** In the logic's unit bench closed around a behavioural loop (tests/cases/rtl_adpll_loop.sv)
at the slow corner's figures, the cycle swallow that measures M starts from a lock point moved to
about -15 codes. Applied as one step of the error's offset, the loop's proportional path answered
with a phase excursion past the TDC's end (its linear range is about +-161 ps at ss, where M is
about 16.5 codes a DCO period), so the swallow would have started from a saturated error.

**Cause.** A step of 15 codes in the loop's set point is a large-signal step for a loop whose
TDC saturates at 16 codes: an overshoot can reach the line's end.

**Fix.** The offset is applied as a ramp, a code at a time (rtl/norm.sv), and M is taken from two
windows before the swallow, so that the frozen loop's drift is measured and taken out. The unit
bench's normalisation results at tt, ss and ff: M24 183 / 134 / 240 against 182 / 132 / 238 (1/8
code).

The offset and the frozen loop's M are gone since: f_ref / K_f is summed over swallows with the
loop closed (logic-norm-m-swallow-range.md).
