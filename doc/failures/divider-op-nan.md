# divider: no operating point (every node nan)

**Seen:** a transient of `div_cell1` with one `div_cell` behind it, tt, ngspice 45 with the OSDI
BSIM-CMG models: "Transient op failed, timestep too small", gmin and source stepping both failed,
the first node of flop A's stage 1 (`na1`) and every node after it nan. `rshunt=1e12` did not help.

**Cause:** the single-phase flops hold state on dynamic nodes (stage-3 node while the clock is low)
and feed their outputs back into their own first stage: at DC the loop has several solutions and
nodes held only by off devices, and Newton on the OSDI devices runs off to nan.

**Fix:** the divider's decks skip the operating point (`.tran ... uic`) and ramp the supplies from
0 V in 50 ps, so the circuit powers up as silicon does; the restart hold is high from t = 0, so the
load sets every flop before the first count. The divider bench does this in every deck.
