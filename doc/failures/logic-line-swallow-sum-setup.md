# logic: the line's q16 registers fed from the swallows' sum

**Failure.** With the sequencer's line (q16 at the N in use and at the N aimed at) registered from
the next cycle's inputs, setup slack into `q_tgt_q` was 0.20 ns at the slow corner (ORFS floorplan,
asap7 LVT, 4 ns with a 5 % late derate), under the 0.5 ns asked for.

**Cause.** The next qlo is the normalisation's q16 for the swallows alone, formed from the
swallows' 25-bit sum (rounded, shifted, saturated, compared with 4095 for its write enable), and
it then went through (qhi - qlo) x 2731, x (N - 12) and the sum with qlo in the same cycle.

**Fix.** The normalisation registers q16 (`q16_q`): the sum is final from N_CALC's first cycle
and the write comes at its second (HOLD freezes both), so the register holds the very value the
write needs, and the line starts from a register. Traces of the logic bench unchanged.

**Run.** ORFS floorplan report: with the line later registered as a base and an offset, the
offsets' registers at +0.83 and +0.91 ns.
