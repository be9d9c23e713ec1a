# divider: a release at the falling aperture taken one ck period late (+0.72 T_dco)

**Seen:** release-phase sweeps at N = 24 (scratch decks of the divider bench's own drivers and its
restart deck's options, one release at each phase, 21 December 2026, schematic). At tt, releases
24.75 to 25.25 ps before the ck source's rising step (a ck fall) were taken by the next ck rise
(first div edge +0.229 to +0.232 T_dco), 25.75 to 26.75 ps by that ck fall (-0.274 to -0.267),
and 25.5 ps by the ck fall one whole period later: +0.726 T_dco, outside R3's 0.5. At the
crossing ff_hot_low (ff, 0.665 V, 105 C) the same at 25.0 ps (+0.720; 24.5 gives +0.224, 25.5
gives -0.277). The window is under 0.5 ps wide at tt and under 1 ps at ff_hot_low, of a 167 ps
ck period. The divider bench releases 8 ps either side of each aperture, so its div_restart row
does not see it; the crossings' 3 ps sweeps found it at ff_hot_low only.

**Cause (from the node voltages of the 25.0 ps release at ff_hot_low):** r0 falls 1.4 ps after
the ck fall, so b's x rises 6 ps into ck's low phase, just after b's stage 2 has begun to pull y
up: y stops at 0.31 V, under the switching point (0.33 V), and stays there through the low phase.
b's qb sits part-way down and b's output falls only 13 ps after the next ck rise, together with
a's output rising (h1q, 0.1 ps later). The sel latch, closed as b falls, keeps a = 0 and so says
that a falling edge took the release; hold follows b at the ck rise after that, one whole period
after a falling-edge release would have set it. div is retimed as for a falling-edge release, one
ck period late.

**Fix (not made; the divider's netlist is outside these files):** the choice of retiming flop and
the moment of hold must come from one resolved decision. Candidates: a keeper or a static stage
on b's y, so that b's output resolves within the low phase or not at all; or the sel latch
closed by hold (h2) instead of b, so that a late b that sets hold a period late also finds a = 1
and picks the rising-edge retiming. Each needs a release-phase sweep in 0.25 ps steps across both
apertures at tt, ss and ff, and a release in the bench at the aperture itself.
