# TDC: a replica of odd length holds the sampling clock high

**Seen.** Trimming the 32-step TDC's zero from 15.2 towards 16 (tt), the replica went from 14 to
13 stages. The mismatch slice then failed its first measure (`tdc_slice_0`, tt: "measure tk1_0
... out of interval"): the div-side leaves sat at vdd from t = 0 and never rose.

**Cause.** Thirteen inverters put the replica's last tap high while div is low: the hold latch's
set input is high at rest, so the latch holds the sampling clock from the moment its reset
falls. The line side is safe (l0 is a leaf), the replica's parity is not.

**Fix.** The replica keeps an even length (14 stages); the zero is trimmed by the replica taps'
load instead (tdc_tapload, 6 fins: zero code 16.1 at tt), which scales over corners as the
stages do.
