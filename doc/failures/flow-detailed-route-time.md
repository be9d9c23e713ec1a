# flow: the logic through the stock flow takes over twice its 15-minute budget

**Seen:** bench flow (`signoff sim signoff/adpll.toml flow`, 2026-12-21, commit 394c05f) ran the
flow in 40.9 minutes wall and 119.7 CPU minutes on 4 cores, on this machine shared with other
runs (load 3 to 6 on 8 cores): detailed route 25.1 minutes (passes of 9.5, 10.8, 3.0 and 1.1
minutes; 3,563 violations after the first, 269, 132, then 0), the tree and its timing repair
4.5, placement 4.0 (timing-driven global placement 2.5), synthesis 3.9 (ABC 3), global route
0.8, the floorplan 0.75, the final report 1.1. The trial of an earlier logic (12,128 cells) took
29 minutes.

**Cause:** the logic has grown to 23,858 routed standard cells (19,425 after synthesis, 1,135
TIEHI cells for the asynchronous flops' unused set pins, the placement's and the tree's repair
buffers, 377 hold buffers). On asap7 detailed route's cost is in the cells' pins on M1 and M2:
its first pass leaves end-of-line keep-out, spacing and short violations at the pins (M2
eolKeepOut 1,020, M2 recheck 609, M1 spacing 603) all over the block, and the second pass, as
long as the first, takes them down to 269. Global route uses 13 % of the resources, so die size
and density did not move the first pass (about 10 minutes at 50 % and at 35 % utilisation).

**Fix (partial):** what cut time without a worse result is in flow/config.mk, each with what it
bought: no repair at the floorplan (236 s -> 8 s), repair bounded to 200 iterations after the
tree and to the worst 5 % of endpoints, no metrics reports between steps, no repair at global
route so that detailed route reuses global route's pin access (3 min 19 s saved at 50 % without
padding), 35 % utilisation with one site of padding (global route's pin access 142 s -> 13 s).
Turning off timing-driven placement saved 2 minutes but the tree's repair then started at -3.40
ns, not -1.41 ns, and ended at -2.10, not -1.35: it was undone. The budget is not met: detailed
route alone is over it. The lever left is the logic: fewer cells, and a logic that meets setup,
so that no repair runs to its bound.

**Second round** (2026-12-21, the reworked logic, three flows side by side on 8 cores): global
route left M4 to M7 nearly empty, so detailed route's first pass worked on M2 and M3 alone;
with M2 and M3 kept for the pins (layer adjustments 0.7 and 0.5, flow/grt_layers.tcl) the first
pass left 2,494 violations in 24.5 CPU minutes (4,599 in 37.7 without adder cells and the flat
setting). Detailed route in all: 62 CPU minutes (passes of about 25, 27 and 5, then 0
violations). With 13 % fewer cells (17,293) the first pass took the same 24.6 CPU minutes: its
time does not follow the cell count. The whole flow: 32.4 minutes wall and 76.6 CPU minutes on 4
cores beside two other flows (bench flow; 37.7 and 82.7 for the rework before the shared
multipliers). Still over the 15 minutes; the detailed router's passes are the floor left.
Two cells of padding a side instead of one (the logic with the shared multipliers, 2026-12-21):
2,588 violations after the first pass in 25.0 CPU minutes, against 2,462 in 24.6: no gain, not
kept. The violations sit at the cells' pins on M1 and M2 in every case (M2 end-of-line keep-out
about 870, M1 spacing about 390); the second pass took as long as the first in every run,
whatever the first left (about 26 CPU minutes after 2,462), so detailed route costs two whole
passes here.
