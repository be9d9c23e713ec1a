# dco: the operating point without uic took 3,300 Newton iterations

**Seen:** the 4 x 8 DCO with bias, kit control drivers and tap loads (about 1,000 BSIM-CMG
devices), tt, `.ic v(xdco.a)=0` and no uic (bench dco, scratch run `quick`): direct Newton,
dynamic gmin and true gmin stepping all failed ("singular matrix" at en_b and at the devices'
internal #t nodes), and source stepping converged after 3,304 iterations: 37 s of a 62 s run.
Holding b and c as well (a = 0, b = vdd_dco, c = 0) changed nothing.

**Cause:** the OSDI BSIM-CMG devices have no voltage limiting, so Newton from 0 V overshoots
(knowledge, "tdc-dummy-op"), and the stack nodes between two off devices (a disabled unit's
enable and data devices, the fine groups that are off) have almost no conductance to anything.

**Fix:** `.options rshunt=1e12` (as the loop deck has): dynamic gmin stepping then converges,
about 500 to 600 iterations, 4 to 5 s. The ring's kick stays one line, `.ic v(<dco>.a)=0`.
