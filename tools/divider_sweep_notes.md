## What the runs show

Written from the run named at the top of this page and from the same target's run on the commit
before the mend (46dfe0d, 2026-12-22 22:04 UTC, `make divider-sweep`, schematic), whose page
this one replaced.

- **Before the mend** (the select latch closed as b fell, on a): a release just before the falling
  aperture was taken one ck period late at every corner, the first div edge +0.783 T_dco at tt
  (offsets +0.00 and +0.25 ps), +0.880 at ss (+0.25 to +1.00 ps, four releases) and +0.726 at ff
  (+0.00 ps), against R3's 0.5; every other release of the 150 met it (worst +0.323 / +0.435 /
  +0.257 at the rising aperture). Apertures then: rise 38.75 / 52.25 / 31.25 ps, fall 31.75 /
  41.75 / 25.75 ps at tt / ss / ff. Cause and mend: doc/failures/divider-restart-fall-late.md.
- **After the mend** (sel frozen as hold falls, from flop c; a keeper on b's y): every release
  meets R3 at every corner, no release without its first div edge; worst +0.322 (tt), +0.435
  (ss), +0.257 (ff), each at the rising aperture, missed by its own edge and taken by the next
  falling one. The falling aperture moved about 1 ps later in the phase (30.75 / 40.75 / 24.75 ps),
  the rising one 0.5 ps (38.25 / 51.25 / 30.75 ps).
- **Closest to the limit:** ss at the rising aperture, +0.435 T_dco: the first div edge lies in
  [L - T_dco/2, L) around its reference edge and L (the restart flop, b or a, and ck to div) is
  longest at ss; 0.065 T_dco (11 ps at 6 GHz) of room at N = 24.
- **Finer than the sweep** (scratch decks of this bench's drivers and options on the mended
  netlist, tt, 2026-12-22, schematic): 26 releases in 0.01 ps steps across the falling aperture
  (leads 30.50 to 30.75 ps) each gave -0.22 T_dco (taken by the falling edge) or +0.29 (by the
  next rising one), the two alternating near the boundary as the solver's path decides; none was
  taken a period late. The keeper alone (without c), in the same kind of decks, still gave +0.78
  at tt and +0.87 at ss: b resolved late, its output falling 1.6 ps before the next rising edge,
  after h2's aperture, while the latch had closed on a = 0.
- **At a crossing** (after the mend, the same bench through a scratch configuration that includes
  tools/crossings.toml, `signoff sim ... divsweep --corner ff_hot_low`, 2026-12-22, schematic, 486
  CPU s): ff_hot_low, where the window was first seen, apertures rise 36.25 and fall 28.25 ps, all
  50 releases within R3, worst +0.307 (rising aperture), +0.272 at the falling one. The divider
  bench at ss_cold (`signoff sim tools/crossings.toml divider --corner ss_cold`, 204 CPU s) measured
  its apertures there (47.75, 38.25 ps), counts right up to 11.57 GHz, and meets div_restart
  (+0.357).
- **Not run:** the sweep at N other than 24 (the bench's restart deck covers N = 12, 15, 16 at 8 ps
  from each aperture), at the other three crossings, and with doubled wires.
