# dco noise: ngspice's notes broke printed values in the log

**Seen:** run dco_noise: a printed line read `onoiNote: Starting dynamic gmin stepping`, and the
value after it `se_n.xn.xdco.xtout.nn3 = 3.08e-23`: the device looked missing.

**Cause:** the bench's log takes ngspice's stdout and stderr together; a note on stderr landed
inside a line that `print` was writing.

**Fix:** the deck prints the noise densities into a file of its own (`print ... >> dco_noise.txt`),
which the bench reads and checks point by point; the log still carries the errors and notes.
