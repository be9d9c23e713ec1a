# logic: the K_c / K_f line's registered product with the step multiplied in full

**Failure.** With the line's product s q (2u - x_hi) registered from the next units, the first
form, s q (2 (u + dx) - x_hi) as one multiplication, left setup slack -1.56 ns into the product's
register at the slow corner (ORFS floorplan, asap7 LVT).

**Cause.** The step dx is known only at the end of the band search's move (about 2.8 ns into the
cycle); a 17 x 9 multiplier after it takes another 1.3 ns. A split form, the step's small product
added to the rest, still took 1.35 ns after the step: a 4-row product and a ripple sum.

**Fix.** The part of the units on, s q (2u - x_hi) + 8, is formed early; the multiples 2k s q,
k = 0..8, are made from the next slope before the step arrives; the step's magnitude picks one
and its sign chooses the sum or the difference, both formed beside each other.

**Run.** ORFS floorplan report on the logic: the ratios' registers (which now hold KCKF's part as
well) at +0.86 and +0.88 ns; logic bench traces unchanged.
