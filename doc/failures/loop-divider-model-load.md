# loop: the behavioural divider's first edge 1.5 ns early in the settling run

**Seen.** Settling deck at tt (behavioural DCO at 6.27 GHz, logic through d_cosim): after restart
was released at the ref edge of 18.0 ns, the first div edge came at 20.45 ns, 15 ck periods after
the release instead of N - 1 = 23; the TDC, read 2.45 ns after a ref edge, saw the ref line's
falling edge as a late div and pushed the code the wrong way. The same model in Icarus and in a
Verilator bench gave 21.77 ns (23 periods).

**Cause.** model/divider_beh.v loaded cells 2 to 4 on the rising edge of hold only. In the loop
the logic holds the divider from its reset, but sets p = N at its first ckr edge, after hold has
risen: the cells kept the load of p = 0. The transistor divider forces the load for as long as
hold is high, so it follows p.

**Fix.** The model steps all four cells at the edges of ck (the ripple with zero delay) and
forces the load at every ck edge while hold is high. tests/cases/divider_beh_tb.sv now changes p
one reference period after hold has risen (N = 12, 16, 20, 24): the old model fails 6 of those
checks, the new one passes all.
