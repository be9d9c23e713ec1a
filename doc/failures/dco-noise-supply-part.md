# dco noise: most of the frozen ring's current noise came from the bias core

**Seen:** run dco_noise at tt, one state: the three held phases' summed current noise at 1 MHz
was 2.4e-21 A^2/Hz, of which the bias core's mirror and diode devices (npb2, nnb1, npb1, mostly
flicker) gave 66 % and the ring's stages 23 %; the listed devices summed to 0.93 of the total
because the resistors (the core's Rb, the drivers' 100 ohm) were not listed.

**Cause:** the core's noise on vpg moves the 1,000-fin header's current, which enters whichever
phases conduct at that state: a supply path, the same noise at all three phases at once. Weighted
with each node's own sensitivity as if it were a stage's channel noise, it would count three
sensitivities of opposite sign as independent and set the phase noise.

**Fix:** every device and resistor is listed and the bench fails when their parts miss the total
by more than 1 %. The ring's stages' noise goes to the phase each stage drives; the rest (bias,
header, enable logic, taps, drivers) is weighted by the mean of the three nodes' sensitivities,
whose sine parts cancel: it then gives 4 % of the white part and 17 % of the flicker part at tt.
