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

**Fix (made, in the divider bench's restart deck):** `.options method=trap klu rshunt=1e9`, 1 Gohm
from every node to ground (0.7 nA at most), on the restart deck only; the count deck converges
without it. Its reason stands beside the option in the bench. With the divider's third attempt
(restart at either ck polarity) the bench gives at tt, ss and ff the first div edges of the third
attempt's table to the digit (the note "divider: first div edge after restart up to 0.66 T_dco
early", Fix (third attempt)): restart_err_frac -0.36293 without the option and -0.36299 with it
at tt, -0.326 at ss; the divider's power at tt moves from 20.62 to 20.83 uW (+1 %, the shunts'
own current), a figure with no row (divider bench, `signoff sim signoff/adpll.toml divider
--corner tt|ss`, 21 December 2026, schematic). The third attempt's restart deck
converges at ss_cold without the option too (scratch copy of the bench, 21 December 2026:
restart_err_frac -0.33668 against -0.33676 with it, power 16.71 against 16.88 uW), so the option
is kept as the guard against the first attempt's failure, at a cost of 1 % of the power figure.

With the first divider the option at tt moved restart_err_frac from -0.68318 to -0.68325 and the
power from 20.75 to 20.94 uW, and the restart aperture at ss_cold was 110 ps (105 and 115 each
put one release on the wrong edge).
