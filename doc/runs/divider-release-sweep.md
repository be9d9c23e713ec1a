# Divider: release sweep across both restart apertures

What was run: `make divider-sweep` (2026-12-22 22:37 UTC, commit 97f728cfcfa1): bench divsweep of tools/divider_sweep.toml (tools/divider_sweep.py) at tt, ss and ff, schematic, one ngspice thread each, three corners at once. At each corner both restart apertures are measured by the divider bench's bisection at N = 24, then a release every 0.25 ps from -3.0 to +3.0 ps around each (offset > 0: the release comes earlier, ahead of the aperture), ck at 6 GHz with the divider bench's drivers, each followed to its first div edge. The error is the first div edge against ref0 + N T_ck, in T_dco; R3 asks |error| <= 0.5. Not run: N other than 24, the crossings, doubled wires.

## Worst first div edge

| corner | aperture rise (ps) | aperture fall (ps) | worst at rise (T_dco) | worst at fall (T_dco) | releases | failures | CPU s | exit |
|---|---|---|---|---|---|---|---|---|
| tt | 38.25 | 30.75 | +0.322 | +0.292 | 50 | 0 | 514 | 0 |
| ss | 51.25 | 40.75 | +0.435 | +0.393 | 50 | 0 | 500 | 0 |
| ff | 30.75 | 24.75 | +0.257 | -0.278 | 50 | 0 | 516 | 0 |

## Every release

First div edge in T_dco; the ck edge that took the release, as read back from the first div edge (r: rising, f: falling), and its distance from the ck source step the release was placed ahead of, in ck periods (0.1: the edge of the aperture's own polarity; 0.6: the next one, of the other polarity; 1.1: the own polarity's edge one period late).

| offset (ps) | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|
| +3.00 | -0.144 r 0.1 | -0.203 f 0.1 | -0.024 r 0.1 | -0.109 f 0.1 | -0.214 r 0.1 | -0.259 f 0.1 |
| +2.75 | -0.146 r 0.1 | -0.205 f 0.1 | -0.026 r 0.1 | -0.111 f 0.1 | -0.216 r 0.1 | -0.261 f 0.1 |
| +2.50 | -0.146 r 0.1 | -0.207 f 0.1 | -0.027 r 0.1 | -0.113 f 0.1 | -0.216 r 0.1 | -0.263 f 0.1 |
| +2.25 | -0.148 r 0.1 | -0.208 f 0.1 | -0.029 r 0.1 | -0.114 f 0.1 | -0.218 r 0.1 | -0.264 f 0.1 |
| +2.00 | -0.150 r 0.1 | -0.210 f 0.1 | -0.030 r 0.1 | -0.116 f 0.1 | -0.220 r 0.1 | -0.266 f 0.1 |
| +1.75 | -0.152 r 0.1 | -0.211 f 0.1 | -0.032 r 0.1 | -0.118 f 0.1 | -0.222 r 0.1 | -0.267 f 0.1 |
| +1.50 | -0.153 r 0.1 | -0.213 f 0.1 | -0.033 r 0.1 | -0.118 f 0.1 | -0.223 r 0.1 | -0.269 f 0.1 |
| +1.25 | -0.154 r 0.1 | -0.214 f 0.1 | -0.035 r 0.1 | -0.120 f 0.1 | -0.224 r 0.1 | -0.270 f 0.1 |
| +1.00 | -0.156 r 0.1 | -0.215 f 0.1 | -0.036 r 0.1 | -0.122 f 0.1 | -0.226 r 0.1 | -0.272 f 0.1 |
| +0.75 | -0.157 r 0.1 | -0.217 f 0.1 | -0.037 r 0.1 | -0.123 f 0.1 | -0.227 r 0.1 | -0.273 f 0.1 |
| +0.50 | -0.159 r 0.1 | -0.218 f 0.1 | -0.039 r 0.1 | -0.124 f 0.1 | -0.229 r 0.1 | -0.274 f 0.1 |
| +0.25 | -0.161 r 0.1 | -0.220 f 0.1 | -0.041 r 0.1 | -0.126 f 0.1 | -0.231 r 0.1 | -0.276 f 0.1 |
| +0.00 | -0.161 r 0.1 | -0.222 f 0.1 | +0.435 f 0.6 | -0.128 f 0.1 | -0.232 r 0.1 | -0.278 f 0.1 |
| -0.25 | +0.322 f 0.6 | +0.292 r 0.6 | +0.434 f 0.6 | +0.393 r 0.6 | +0.257 f 0.6 | +0.231 r 0.6 |
| -0.50 | +0.321 f 0.6 | +0.290 r 0.6 | +0.432 f 0.6 | +0.392 r 0.6 | +0.255 f 0.6 | +0.229 r 0.6 |
| -0.75 | +0.319 f 0.6 | +0.289 r 0.6 | +0.431 f 0.6 | +0.390 r 0.6 | +0.254 f 0.6 | +0.228 r 0.6 |
| -1.00 | +0.317 f 0.6 | +0.287 r 0.6 | +0.429 f 0.6 | +0.389 r 0.6 | +0.252 f 0.6 | +0.226 r 0.6 |
| -1.25 | +0.316 f 0.6 | +0.286 r 0.6 | +0.428 f 0.6 | +0.387 r 0.6 | +0.251 f 0.6 | +0.225 r 0.6 |
| -1.50 | +0.315 f 0.6 | +0.284 r 0.6 | +0.426 f 0.6 | +0.386 r 0.6 | +0.250 f 0.6 | +0.223 r 0.6 |
| -1.75 | +0.313 f 0.6 | +0.283 r 0.6 | +0.425 f 0.6 | +0.384 r 0.6 | +0.248 f 0.6 | +0.222 r 0.6 |
| -2.00 | +0.311 f 0.6 | +0.281 r 0.6 | +0.423 f 0.6 | +0.383 r 0.6 | +0.246 f 0.6 | +0.220 r 0.6 |
| -2.25 | +0.310 f 0.6 | +0.280 r 0.6 | +0.422 f 0.6 | +0.381 r 0.6 | +0.245 f 0.6 | +0.219 r 0.6 |
| -2.50 | +0.308 f 0.6 | +0.278 r 0.6 | +0.420 f 0.6 | +0.380 r 0.6 | +0.244 f 0.6 | +0.217 r 0.6 |
| -2.75 | +0.307 f 0.6 | +0.277 r 0.6 | +0.419 f 0.6 | +0.378 r 0.6 | +0.242 f 0.6 | +0.216 r 0.6 |
| -3.00 | +0.306 f 0.6 | +0.275 r 0.6 | +0.417 f 0.6 | +0.377 r 0.6 | +0.240 f 0.6 | +0.214 r 0.6 |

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
