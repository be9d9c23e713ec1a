# dco noise: a kick's phase shift read from one kind of edge wandered by 30 fs

**Seen:** run dco_isf at tt, 1 fC into node a: the kicked copy's lead over the quiet one, edge by
edge after the first kick, read 402, 537, 570, 612, 586, 613 fs, the rising and the falling edges
taking turns high and low for more than a period. The shift from the edges between half a period
after a kick and the next kick then depended on which edges fell in the window.

**Cause:** a kick moves the duty cycle as well as the phase; the duty cycle recovers more slowly
than the phase and pushes rising and falling edges apart.

**Fix:** the lead in a window is the mean of its rising edges' mean and its falling edges' mean,
which the duty cycle moves equally and oppositely. Kicks of 1 and 2 fC (development runs at tt,
the kicks at other phases) then agree within 1 % in the rms of Gamma / q_max at each node
(0.0167 rad/fC) and within 4 to 7 % point by point. The dc of Gamma / q_max, about 6 % of its
rms, still differs between the two runs by up to a factor of 2 node by node and by 37 % in the
three nodes' mean (0.0010 against 0.0006 rad/fC): what remains of the edges' scatter, on the
figure that carries the flicker part. The flicker corner is an estimate within about a factor of
2 for that reason, and the datasheet says so.
