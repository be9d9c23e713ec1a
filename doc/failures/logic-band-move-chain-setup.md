# logic: the band search's move chain too slow for 250 MHz at the slow corner

**Failure.** OpenSTA on the logic mapped to asap7 LVT cells at the slow corner (ORFS synthesis
and floorplan, 4 ns with a 5 % late derate): setup slack -2.05 ns into the sequencer's band
target `t_q`. The path ran from the shifter's state through the unit count, the K_c / K_f
line's product, the ratio's clamp, the seven units' thresholds (each unit's sum waiting for the
one before it) and the chosen unit's sum into `t_q`, about 6.2 ns.

**Cause.** One band-search move takes one cycle: the units on feed the ratios, the ratios the
thresholds, the thresholds the move, and the move the next units. Every stage of that loop was
combinational in one cycle, and the thresholds were a chain of seven dependent sums. A first
rework that carried one difference down the units (two sums a unit) still left -1.6 ns: seven
dependent 23-bit sums take about 2.6 ns on their own.

**Fix.** (1) The line's product s q (2u - x_hi) is a register, taken each cycle at the next
units (units + the shifter's step), so the ratios leave a register at every edge; the step, late
in the cycle, only picks a multiple of 2 s q made beforehand. (2) The two points' difference and
KCKF with half a unit's change are registers too (from the next KCKF). (3) The seven thresholds
are compared side by side: unit j is taken while w >= (2j - 2 + c) kx + (j - 1)(j - 2 + c) dm,
on multiples of kx and dm shared by all seven, and the new t comes from the same multiples. No
move takes an extra cycle; the logic bench's traces are bit for bit the same.

**Run.** ORFS synthesis and floorplan (stock asap7 flow, LVT, WC corner): `t_q` from -2.05 ns to
+1.01 ns, the whole design's worst setup slack +0.64 ns (the modulator's accumulator); the new
chain checked against the unit-by-unit one on 60 million inputs (the whole input space and the
reachable one), no difference.
