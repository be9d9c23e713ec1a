# logic: a one-vector d_cosim wrapper does not build

**Failure.** The first co-simulation wrapper had one input vector `din[94:0]` and one output
vector `dout[58:0]`. `ngspice vlnggen -- adpll_cosim.v ...` stopped in g++:
`inputs.h: error: macro "VL_DATA" passed 5 arguments, but takes just 4` (`VL_DATA(W,din,94,0,3)`),
and vlnggen still exited 0, leaving no .so.

**Cause.** vlnggen's input shim (`verilator_shim.cpp`, ngspice 45) handles the Verilated
port types of 8, 16, 32 and 64 bits only: a port over 64 bits is a wide array (`VL_INW`) that
its macro cannot take. A port of 33 to 64 bits builds but is set with `1 << (msb - index)` on an
int, which is wrong above bit 31. The header that d_cosim reads lists the ports grouped by type
(all 8-bit ports, then 16-bit, 32-bit, 64-bit) in source order within a group: this is the
"reordering" of ports.

**Fix.** `rtl/cosim/adpll_cosim.v` and `settle_cosim.v` cut the two words into ports of 8 bits
or fewer, declared most significant first: one type, so the source order is the order d_cosim
sees, and the instance lists the word as one vector, most significant bit first. With the 4 x 8
matrix, the 8-bit fine row and the 32-step TDC the words are 62 / 42 bits (`din7` ... `din0`,
`dout5` ... `dout0`; the settling wrapper 64 / 43). `rtl/cosim/build.sh` checks that each .so
exists (vlnggen's exit status means nothing) and that the generated `inputs.h` / `outputs.h`
list the ports in that order and with those widths (`din7[5:0] din6[7:0] ...`).

**Run.** vlnggen build of a 95-bit test module (a working build, not kept); the port order of
8/16/32-bit ports read from the generated `Vlng.h` of a mixed-width test module. The bit tables
of both wrappers were then read back through d_cosim in a digital-only ngspice deck (constant
inputs through adc_bridge: preset 20 units, fine 128, N = 24, 18 ones on the taps; outputs
through dac_bridge): row_on 0011, row_sel 0100, col 00001111, fine 128 rising, p 24, state 4,
e = +2, and div of the settling wrapper every 4.000 ns after restart fell.
