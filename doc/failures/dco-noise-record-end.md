# dco noise: a kicked copy that lagged lost its last edge

**Seen:** the kick response's test on known waveforms: a copy whose kicks delay it by 0.1 rad in
all made 72 edges in the record against the quiet copy's 73, and the bench refused the run.

**Cause:** the edge lists were compared whole, and the record's end cuts a lagging copy's last
edge off.

**Fix:** the quiet copy's edges up to a quarter period before the record's end, each kicked copy's
first as many; a copy more than an eighth of a period off, or with another order of rising and
falling edges, still fails.
