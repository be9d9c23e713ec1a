# divider: no operating point (every node nan)

**Seen:** a transient of `div_cell1` with one `div_cell` behind it, tt, ngspice 45 with the OSDI
BSIM-CMG models: "Transient op failed, timestep too small", gmin and source stepping both failed,
the first node of flop A's stage 1 (`na1`) and every node after it nan. `rshunt=1e12` did not help.
The whole divider held in restart with a kit-inverter clock did the same (every node nan, "trouble
with node ckr"; scratch deck, tt).

**Cause:** the single-phase flops hold state on dynamic nodes (stage-3 node while the clock is low)
and feed their outputs back into their own first stage: at DC the loop has several solutions and
nodes held only by off devices, and Newton on the OSDI devices runs off to nan.

**First fix:** `.tran ... uic` with the supplies ramped from 0 V; the loop's transistor deck cannot
take it (the bias and its start-up need an operating point).

**Fix:** the held state is known: every flop stage's node follows from N with restart high
(benches/divider.py, `held_state`, `ic_lines`). `.ic` on those 59 nodes, without uic, forces them
during the operating point only; ngspice then converges after its own gmin stepping (source
stepping once, N = 12 at tt), 1 to 3 s, at tt, ss and ff, and the divider releases and counts
right (divider bench, both decks, supplies at vdd from t = 0). A static held state was not taken:
the retiming flops h1 and h2 would need forcing too, which hold itself cannot do.
