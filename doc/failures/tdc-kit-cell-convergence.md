# TDC bench: kit buffers from the extracted netlist quadruple the run time

**Seen.** First aperture deck of the tdc bench with three BUFx2_ASAP7_75t_L drivers taken from
the kit's extracted .sp: 8.7 Newton iterations a time point and 54 s for 2 ns; the same deck with
the buffers replaced by resistors took 2.8 iterations a point (bench deck variants, tt).

**Cause.** The extracted cells carry resistors of 0.03 to 20 ohm between nodes of 0.01 fF: time
constants far below the 1 ps step, which trap integration handles with many rejected steps and
iterations.

**Fix.** Benches take the kit buffer from the kit's CDL (the same devices, no parasitics) as
BUFx2_ASAP7_75t_L_cdl (benches/kitcells.py, write_cdl, which every bench shares). The TDC itself uses
no kit cell.
