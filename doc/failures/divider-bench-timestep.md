# divider bench: "timestep too small" with the kit cells' schematic netlists

**Seen:** with the bench's kit cells taken from the CDL (the extracted views cost several times the
Newton iterations), trap at a 4 ps maximum step stopped with "Timestep too small ... trouble with
node ckr" at 9.61 ns (div_count, tt) and 5.81 ns (div_restart, tt); at 6 ps again at 11.40 ns (the
hold rising while cell 2 evaluates). 1 to 3 ps and gear went through; xmu = 0.45 did not help.

**Cause:** the TDC and counter buffers behind div drove only their 0.15 fF wire: 6-fin outputs with
sub-picosecond time constants, and the step was rejected each time div fell; ckr is only the node
ngspice names. A second rejection remains at 6 ps.

**Fix:** the div buffers carry their next stages (2 fF each: the TDC replica's input and the
counter's first flops, with their wire), and the maximum step is 5 ps: both decks run at tt, ss,
ff; div edges move 0.07 ps (4 ps) and 0.3 ps (6 ps) against a 1 ps run. The decks also end in `quit`: ngspice -b ran each
.control `run` deck a second time, which had doubled the bench time.

**Seen again** with the restart of either ck polarity (its falling-edge flop, latch and output
flops added): the restart deck at ff stopped at 22.888 ns, "trouble with node ckr" (with the ck
source's 100 ohm shorted, "node ck", at the same instant), as the sel latch switched one ck edge
after a release; the same deck started at 22.80 ns, or stopped at 22.8884 ns, went through. The
aperture sweep deck at ff stopped likewise at a reference edge. At a 4 ps maximum step the three
corners run, tt in 63 CPU s against 66 at 5 ps. **Fix:** MAX_STEP 4 ps.
