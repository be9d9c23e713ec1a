# logic: the swallows' 25-bit sum after the fine word

**Failure.** Setup slack into the normalisation's swallow sum `acc_q` at the slow corner (ORFS
synthesis and floorplan, asap7 LVT, 4 ns with a 5 % late derate) came out between 0.39 and
0.72 ns from one synthesis to the next, under the 0.5 ns asked for in some.

**Cause.** The sum takes the fine word w16, the end of the loop filter's path (the phase error's
products, the integrator's sum and its saturation, the hand-over's choice, the fine word's sum
and saturation), and added a 25-bit carry chain after it in the same cycle.

**Fix.** The sum is kept as a 12-bit part and an upper part, (upper + carry) 4096 + lower: w16
meets a 12-bit sum, and its carry (-1, 0, +1) reaches the upper part a cycle later; the whole
sum is formed only where q16 is read, after the swallows. Traces of the logic bench unchanged.

**Run.** ORFS floorplan report: the sum's registers at +0.70 ns (lower part) and +0.76 ns
(carry).
