# outbuf bench: the kit driver cell was unknown under signoff

**Seen in:** `signoff sim signoff/adpll.toml outbuf --corner tt` on a configuration listing the
outbuf bench: the bench exited 1, its log said `unknown subckt: xdrv 0 vdrv drv in
invx2_asap7_75t_l`. Run by hand with a netlist that held the kit's INVx2, the same bench passed.

**Cause:** signoff builds $SIGNOFF_NETLIST from the listed cells (here outbuf alone) and the kit
cells that they instantiate. A command bench writes its deck itself, so signoff never sees the
INVx2 that drives the buffer in the bench, and does not pull it in.

**Fix:** the bench includes the driving cell itself, written by benches/kitcells.py: the
INVx2_ASAP7_75t_L subcircuit and the parasitic subcircuits it calls, from the kit's netlist, with
the devices renamed M... to N... and their w dropped, as signoff does for cells. After the fix the bench gives
the same figures under signoff as by hand (tt: duty 49.573 %, power 0.084751 mW).
