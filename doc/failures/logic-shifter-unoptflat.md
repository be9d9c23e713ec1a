# logic: the smart shifter's stage words as one array

**Failure.** `verilator --lint-only -Wall` on the first `smart_shifter.sv` reported
`ALWCOMBORDER` and `UNOPTFLAT` ("Circular combinational logic: u_shifter.x"): the four stage
words were one unpacked array `x[0:4]`, each stage's always_comb reading `x[i]` and writing
`x[i+1]`.

**Cause.** Verilator orders logic by variable, not by element: one array written and read by
four blocks looks like a loop, and its evaluation would be repeated until it settles (slow in
the co-simulation, where the logic runs at every input event).

**Fix.** Each generate stage has its own `xi` / `xo` words (`g_stage[i].xo` feeds
`g_stage[i+1].xi`), as the stages of the dissertation's Fig. 68 are separate MUX rows. Lint is
clean under -Wall with no waiver, and stays so for the 8-column shifter's three stages.

**Run.** `tests/rtl_unit.sh` (lint step); the unit bench `rtl_smart_shifter` passes before and
after.
