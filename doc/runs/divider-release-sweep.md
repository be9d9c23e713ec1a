# Divider: release sweep across both restart apertures

What was run: `make divider-sweep` (2026-12-22 22:04 UTC, commit 46dfe0decdec): bench divsweep of tools/divider_sweep.toml (tools/divider_sweep.py) at tt, ss and ff, schematic, one ngspice thread each, three corners at once. At each corner both restart apertures are measured by the divider bench's bisection at N = 24, then a release every 0.25 ps from -3.0 to +3.0 ps around each (offset > 0: the release comes earlier, ahead of the aperture), ck at 6 GHz with the divider bench's drivers, each followed to its first div edge. The error is the first div edge against ref0 + N T_ck, in T_dco; R3 asks |error| <= 0.5. Not run: N other than 24, the crossings, doubled wires.

## Worst first div edge

| corner | aperture rise (ps) | aperture fall (ps) | worst at rise (T_dco) | worst at fall (T_dco) | releases | failures | CPU s | exit |
|---|---|---|---|---|---|---|---|---|
| tt | 38.75 | 31.75 | +0.323 | +0.783 | 50 | 0 | 512 | 1 |
| ss | 52.25 | 41.75 | +0.435 | +0.880 | 50 | 0 | 519 | 1 |
| ff | 31.25 | 25.75 | +0.257 | +0.726 | 50 | 0 | 530 | 1 |

## Every release

First div edge in T_dco, and the ck edge that took the release (r: rising, f: falling; +1: one ck period after the edge planned at the aperture's own polarity, as read back from the first div edge).

| offset (ps) | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|
| +3.00 | -0.144 r 0.1 | -0.201 f 0.1 | -0.021 r 0.1 | -0.108 f 0.1 | -0.213 r 0.1 | -0.257 f 0.1 |
| +2.75 | -0.145 r 0.1 | -0.202 f 0.1 | -0.023 r 0.1 | -0.109 f 0.1 | -0.214 r 0.1 | -0.258 f 0.1 |
| +2.50 | -0.146 r 0.1 | -0.204 f 0.1 | -0.024 r 0.1 | -0.111 f 0.1 | -0.215 r 0.1 | -0.260 f 0.1 |
| +2.25 | -0.148 r 0.1 | -0.205 f 0.1 | -0.026 r 0.1 | -0.112 f 0.1 | -0.217 r 0.1 | -0.261 f 0.1 |
| +2.00 | -0.150 r 0.1 | -0.207 f 0.1 | -0.027 r 0.1 | -0.114 f 0.1 | -0.219 r 0.1 | -0.263 f 0.1 |
| +1.75 | -0.151 r 0.1 | -0.209 f 0.1 | -0.029 r 0.1 | -0.116 f 0.1 | -0.221 r 0.1 | -0.265 f 0.1 |
| +1.50 | -0.153 r 0.1 | -0.209 f 0.1 | -0.030 r 0.1 | -0.117 f 0.1 | -0.222 r 0.1 | -0.265 f 0.1 |
| +1.25 | -0.154 r 0.1 | -0.211 f 0.1 | -0.032 r 0.1 | -0.118 f 0.1 | -0.223 r 0.1 | -0.267 f 0.1 |
| +1.00 | -0.156 r 0.1 | -0.213 f 0.1 | -0.033 r 0.1 | +0.880 f 1.1 | -0.225 r 0.1 | -0.269 f 0.1 |
| +0.75 | -0.157 r 0.1 | -0.214 f 0.1 | -0.035 r 0.1 | +0.878 f 1.1 | -0.226 r 0.1 | -0.270 f 0.1 |
| +0.50 | -0.159 r 0.1 | -0.216 f 0.1 | -0.036 r 0.1 | +0.877 f 1.1 | -0.228 r 0.1 | -0.271 f 0.1 |
| +0.25 | -0.161 r 0.1 | +0.783 f 1.1 | -0.038 r 0.1 | +0.876 f 1.1 | -0.230 r 0.1 | -0.273 f 0.1 |
| +0.00 | +0.323 f 0.6 | +0.781 f 1.1 | -0.039 r 0.1 | +0.398 r 0.6 | -0.230 r 0.1 | +0.726 f 1.1 |
| -0.25 | +0.322 f 0.6 | +0.295 r 0.6 | +0.435 f 0.6 | +0.396 r 0.6 | +0.257 f 0.6 | +0.235 r 0.6 |
| -0.50 | +0.319 f 0.6 | +0.293 r 0.6 | +0.434 f 0.6 | +0.395 r 0.6 | +0.255 f 0.6 | +0.233 r 0.6 |
| -0.75 | +0.319 f 0.6 | +0.292 r 0.6 | +0.432 f 0.6 | +0.393 r 0.6 | +0.254 f 0.6 | +0.232 r 0.6 |
| -1.00 | +0.318 f 0.6 | +0.290 r 0.6 | +0.431 f 0.6 | +0.392 r 0.6 | +0.252 f 0.6 | +0.231 r 0.6 |
| -1.25 | +0.316 f 0.6 | +0.289 r 0.6 | +0.429 f 0.6 | +0.390 r 0.6 | +0.251 f 0.6 | +0.229 r 0.6 |
| -1.50 | +0.315 f 0.6 | +0.287 r 0.6 | +0.428 f 0.6 | +0.389 r 0.6 | +0.250 f 0.6 | +0.228 r 0.6 |
| -1.75 | +0.313 f 0.6 | +0.286 r 0.6 | +0.426 f 0.6 | +0.387 r 0.6 | +0.248 f 0.6 | +0.226 r 0.6 |
| -2.00 | +0.311 f 0.6 | +0.285 r 0.6 | +0.425 f 0.6 | +0.386 r 0.6 | +0.246 f 0.6 | +0.225 r 0.6 |
| -2.25 | +0.310 f 0.6 | +0.283 r 0.6 | +0.423 f 0.6 | +0.384 r 0.6 | +0.245 f 0.6 | +0.223 r 0.6 |
| -2.50 | +0.308 f 0.6 | +0.282 r 0.6 | +0.422 f 0.6 | +0.383 r 0.6 | +0.243 f 0.6 | +0.222 r 0.6 |
| -2.75 | +0.307 f 0.6 | +0.280 r 0.6 | +0.420 f 0.6 | +0.381 r 0.6 | +0.242 f 0.6 | +0.220 r 0.6 |
| -3.00 | +0.305 f 0.6 | +0.278 r 0.6 | +0.419 f 0.6 | +0.380 r 0.6 | +0.240 f 0.6 | +0.218 r 0.6 |

## Failures of this run

- tt: exit 1: row div_sweep_err, missed on the schematic: 0.7831 (at least -0.5, at most 0.5) at tt
- tt: worst at the fall aperture +0.783 T_dco
- ss: exit 1: row div_sweep_err, missed on the schematic: 0.88 (at least -0.5, at most 0.5) at ss
- ss: worst at the fall aperture +0.880 T_dco
- ff: exit 1: row div_sweep_err, missed on the schematic: 0.7255 (at least -0.5, at most 0.5) at ff
- ff: worst at the fall aperture +0.726 T_dco
