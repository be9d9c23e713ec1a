# divider: "timestep too small" when restart rises (kit flop on ref)

**Seen:** bench deck div_count at tt (ck 9.5 GHz, restart asserted again between the N = 24 and
N = 16 segments): ngspice stopped at 6.089 ns, "Timestep too small ... trouble with node ckr",
after "singular matrix: check node n.xdut.xr0.nm5#t". With `rshunt=1e12` it stopped at the same
time; with a kit buffer in place of the ck inverter it stopped at the next restart rise (10.57 ns).
Runs in which restart only fell (release only) went through.

**Cause:** the restart flop was the kit's DFFHQNx1 with its extracted parasitic network; a rising
D on it, with the reference low, left an internal device node without a DC path and the step
control collapsed.

**Fix:** the restart flop is now the divider's own static transmission-gate flop (div_sff.sp),
24 devices with no extracted network.
