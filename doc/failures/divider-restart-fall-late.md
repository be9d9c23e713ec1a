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

**Seen again with junction areas** (release sweep across both apertures, `make divider-sweep` on
commit 46dfe0d, 22 December 2026, schematic; doc/runs/divider-release-sweep.md, its notes): +0.783
T_dco at tt (two releases in 0.25 ps steps), +0.880 at ss (four: the window about 1 ps wide) and
+0.726 at ff (one), each taken by the falling edge's flop but hold set a period late.

**Candidates** (as first written): the choice of retiming flop and the moment of hold must come from
one resolved decision: a keeper or a static stage on b's y, so that b's output resolves within the
low phase or not at all; or the sel latch closed by hold (h2) instead of b, so that a late b that
sets hold a period late also finds a = 1 and picks the rising-edge retiming.

**Attempts** (scratch decks of the divider bench's drivers and options, 22 December 2026, schematic):
- A keeper alone, one nmos from y to ground gated by qb: the divider then miscounted after its first
  release (first div edges 4 to 21 ck periods early). Released, qb is high and the keeper fully on;
  when restart is taken again b's stage 2 (two 2-fin pmos in series) could not pull y up against it,
  so b never held again.
- The keeper cut by x (two 1-fin nmos in series, gated by qb and by x: it acts only while x is high,
  released): b holds again and resolves, but late: at tt with the release 31.39 ps ahead, y stayed
  near 0.3 V for some 40 ps, b's output fell 1.6 ps before the next rising edge, after h2's aperture,
  while the latch had closed on a = 0: +0.78 at tt (0.01 ps steps) and +0.87 at ss (0.25 ps steps)
  again. The keeper is weak where it starts (qb about 0.22 V), so b's late outputs spread over the
  whole low phase.
- The latch closed by hold with a as its input races: after a falling-edge release hold falls
  just after the rising edge at which a rises (both flops are clocked by it).

**Fix (made):** both, with the latch's input taken half a period clear of hold's edge. A third
restart flop, c, b's circuit on the falling edge with h1qb as its input, holds not a as it stood at
the last falling edge; the latch is transparent while hold is high and closes as hold falls,
freezing c. Whichever rising edge R clears hold, c then says whether a had taken the release before
R (a rising edge a period earlier did: sel = 0) or not (the falling edge between did: sel = 1), and c
changes only at falling edges, half a ck period from R on either side. A b that resolves late and
sets hold one period late finds a = 1 in c, and div is retimed as after a rising-edge release at
the edge between: +0.29 T_dco at tt instead of +0.78. The x-gated keeper stays on b's y, so that b's
output falls cleanly within the low phase rather than resting part-way at h2's input. c takes its
input from h1qb so that, released, its x stays high and its y low: it does not toggle while the
divider counts (power at N = 24 27.3 uW at tt, unchanged to 0.1 uW). 13 devices (analog/divider.sp,
with junction areas by doc/sizing/junctions.md and a wire load on each new net).

**Shown by** the release sweep after the mend (`make divider-sweep` on commit 97f728c, 22 December
2026, schematic; doc/runs/divider-release-sweep.md): 150 releases in 0.25 ps steps, 3 ps either side
of both apertures at tt, ss and ff, each within R3: worst +0.322 (tt), +0.435 (ss), +0.257 (ff), all
at the rising aperture; at the falling aperture +0.292, +0.393 and -0.278. At tt, 26 releases in
0.01 ps steps across the falling aperture gave -0.22 or +0.29 T_dco, never a period late (scratch
decks). The divider bench at tt, ss and ff on the same netlist meets div_count and div_restart
(restart_err_frac -0.337 / +0.387 / -0.365).

**Left:** a b output that falls within h2's own aperture would leave hold part-way for a period; the
release phases that do it are far narrower than the 0.01 ps steps that found none, and are not
measured. At the crossing ff_hot_low (where the window was first seen) the same sweep, through a
scratch configuration, met R3 at all 50 releases (worst +0.307); it was not run at the other
crossings, at N other than 24, or with doubled wires.
