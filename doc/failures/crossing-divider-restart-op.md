# divider: no operating point for the restart deck at ss, 0 C (crossing ss_cold)

**Seen:** `make crossings` of 2026-12-21 (commit 30e1ce2a8ced), bench divider at the crossing
ss_cold (process ss, 0.665 V, 0 C, passives 1.2): deck div_restart, held in restart at N = 12,
stops before its transient: "Transient op failed, timestep too small" after dynamic and true gmin
stepping and source stepping have all failed. The bench prints nothing, so div_count and
div_restart are not measured there. The count deck, held at N = 23, converges at the same corner, and the count
deck alone (bench divcount, tools/crossings_divcount.py) counts N = 23 and 12 right at 8.6 GHz,
the DCO's top there. Scratch copies of the deck's operating point: the same at 5 and 10 C, with
gmin 1e-11 or 1e-9, without KLU, with rshunt 1e12; it converges at 25 C.

**Cause:** what the runs show: the failure needs slow transistors at 10 C or below, and a
1 Gohm shunt on every node removes it; the first singular node is an internal node of the restart
flop's slave feedback gate (xr0, nt4), a flop whose storage nodes the held state's .ic lines pin
(the note "divider: no operating point (every node nan)"). Off devices leak least at slow and
cold, so a net tied to the rest by little more than leakage, which the .ic lines leave free, is
the likely cause; which net it is was not traced.

**Fix (not made here; the divider's deck is the divider's):** 1 Gohm from every node
(`.options ... rshunt=1e9` on the divider bench's deck, 0.7 nA at most) gives the restart deck
its operating point at ss_cold; in a scratch copy of the bench it then counts at 8.6 GHz and
gives restart_err_frac +0.706 (N = 24 missed; -0.600 at N = 12 taken), a miss of the row as at
every corner. The same option at tt moves restart_err_frac from -0.68318 to -0.68325 and the
divider's power from 20.75 to 20.94 uW. The restart aperture at ss_cold: with 105 ps the first
release (N = 12, taken at 113 ps) missed its edge, with 115 the second (N = 15, missed at 107) was
taken, so the aperture moves by 6 ps or more from one release to the next; 110 ps (releases at
118 and 102 ps) puts every release on its planned edge, with under 5 ps to spare where the bench
allows for 8.
