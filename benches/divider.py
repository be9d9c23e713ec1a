"""Divider bench: restart apertures, counts and the top count frequency, restart alignment (R3),
delay, width, power.

Every deck starts from the held divider's operating point (restart high, the state set by .ic from
ic_lines, no uic, supplies at vdd from t = 0); the clocks reach the divider through 100 ohm into kit
cells (their schematic netlists), and div drives its next stages (the TDC's div input buffer and
the frequency counter's clock buffer).

  div_aperture_K  the restart apertures, measured each run: ck at 24 x 250 MHz, N = 24; in each deck
               one release placed a lead ahead of a ck source step of each polarity (the rising-ck
               aperture: flop a; the falling: flop b), and the select latch's output sel, read three ck
               periods after the held ones end, says which ck edge took it (sel = 0: a rising edge,
               1: a falling edge).
               A bisection of each lead over LEAD_BRACKET in LEAD_STEPS decks (64 ps to 0.5 ps); the
               aperture is the middle of the last bracket. Gives div_aperture_rise_ps and
               div_aperture_fall_ps, and apertures() / mean_aperture() for other benches.
  div_count_K  ck at a fixed frequency; N = 23 and 12, each after a restart (p changed while held):
               the first div edge after the release, then one whole count of N. The first deck runs at
               the corner's count clock (top_clock: at or above the DCO's top code), which gives
               div_count_ok, div_delay_ps and div_width_ps; then the clock steps up by FMAX_RATIO until
               a count is wrong (down when the first one is), and a bisection of FMAX_BISECT steps
               between the last right and the first wrong clock gives div_fmax_ghz, the highest clock
               counted right.
  div_restart  ck at N x 250 MHz (the locked frequency) for N = 12, 15, 16, 24, the period changed
               while the divider is held; each release is taken at a reference rising edge placed
               SPAN ahead of the measured aperture at a rising or a falling ck edge (that edge takes
               it: the earliest first div edge) or SPAN behind it (the next ck edge, of the other
               polarity, takes it: the latest). The first div edge is compared with
               ref0 + N T_ck, the reference edge one period after the releasing edge ref0. The last
               release (N = 24) runs on for one whole division, over which the divider's supply
               current gives power_mw (one reference edge included).
               Gives restart_err_ps, restart_err_frac (worst magnitude, signed), restart_err_frac_min,
               restart_err_frac_max (extremes over N and the two phases), power_mw.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import kitcells  # noqa: E402
import measure as wave  # noqa: E402  (this module's own measure() gives the figures)
import spicelib  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
# The count check's clock and the start of the top-frequency search: at or above the DCO's highest
# code at each corner with junction areas (bench dco, 22 December 2026: 8.80 tt, 6.63 ss, 10.77 ff
# GHz), with about 5 % room for the fine row's resizing. A corner of another name (a crossing of the
# specification's ranges, tools/crossings.toml) brings its own as the parameter div_f_top_ghz.
F_TOP = {"tt": 9.3e9, "ss": 7.0e9, "ff": 11.3e9}
FMAX_RATIO = 1.2     # the search's step: up from F_TOP until a count is wrong (down while none is right)
FMAX_STEPS = 8       # steps at most each way (1.2^8 = 4.3)
FMAX_BISECT = 3      # then the bracket of one step halved three times (in ratio): 2.3 %
# top-clock counts: 23 swallows in cells 1 to 3 with cell 4 in the chain (cell 1's swallow is its
# critical path, ck -> o -> cell 2's modout -> cell 1's stage 1), 12 drops the last cell (p4 = 0)
COUNT_N = (23, 12)
# Restart releases (N, side, edge): "taken" puts the releasing reference edge just ahead of the
# restart path's aperture at a ck edge of the polarity named, so that this edge takes the release
# (the earliest first div edge, worst at the longest period, N = 12); "missed" just behind it, so
# that the next ck edge, of the other polarity, takes it (the latest, worst at the shortest period,
# N = 24). Both polarities at both ends; 15 and 16 check their loads (N - 2 with and without the
# borrow past 2^4). The last release runs on for one whole division (power).
RESTART = ((12, "taken", "rise"), (12, "taken", "fall"), (15, "missed", "rise"), (16, "taken", "fall"),
           (24, "missed", "fall"), (24, "missed", "rise"))
SPAN = 8e-12         # releases at the aperture +- SPAN: clear of its bracket (0.5 ps) and of its move with N
# Restart apertures: how long before a ck source step the reference source's rising step must come
# for the ck edge it makes to take the release, "rise" before the source's falling step (a ck rise
# after the kit inverter; flop a), "fall" before its rising step (a ck fall; flop b). Measured each
# run by a bisection at N = 24 (apertures()): a lead in LEAD_BRACKET is taken by its own ck edge
# above the aperture and by the next edge, of the other polarity, below it, as long as the aperture
# lies inside the bracket (0 to T_dco/2 at 6 GHz, 83 ps, on either side).
N_APERTURE = 24
LEAD_BRACKET = (4e-12, 68e-12)
LEAD_STEPS = 7       # 64 ps / 2^7 = 0.5 ps
FOLLOW = 4           # ck periods of a trial after its held ones: sel, read at the third, has settled a period before
DECIDED = 0.2        # sel read within this fraction of vdd from a rail, else the trial is undecided
KIT = ["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]   # from the kit's CDL (kitcells.write_cdl): the extracted
KIT_FILE = "div_kit.sp"                            # views cost several times the iterations a time point
EDGE = 15e-12        # source edges
MAX_STEP = "4p"      # edges take 0.3 to 1 ps steps by truncation error; div edges within 0.3 ps of a 1 ps run
_cpu = {"decks": 0, "s": 0.0}   # this process's ngspice runs (printed on stderr)


def corner_value(table, corner, param, unit):
    """TABLE's entry for CORNER, else the corner's parameter PARAM times UNIT (s or Hz).
    Raises SimulationFailed when neither is given or the parameter is not a positive number."""
    if corner in table:
        return table[corner]
    text = os.environ.get("SIGNOFF_" + param.upper())
    if text is None:
        raise spicelib.SimulationFailed(f"corner {corner}: no entry in the bench's table and no parameter {param}")
    try:
        value = float(text)
    except ValueError:
        raise spicelib.SimulationFailed(f"corner {corner}: parameter {param} = {text!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise spicelib.SimulationFailed(f"corner {corner}: parameter {param} = {value} is not positive")
    return value * unit


def top_clock(corner):
    """The count check's ck frequency (Hz) at CORNER, the top-frequency search's start."""
    return corner_value(F_TOP, corner, "div_f_top_ghz", 1e9)


# ---------------------------------------------------------------------------------------------
# The held state: the divider's operating point with restart high
# ---------------------------------------------------------------------------------------------

def held_state(n, ck_high=False):
    """{node inside the divider: logic level} with restart high at a reference edge and p = N.

    The restart flops hold r0 = 1, a = 0 (it takes r0b), b = 1, hold = 1, hold_b = 0, c = not a = 1
    (a as of the last falling edge, through h1qb), and the latch, transparent while hold is high,
    passes c (s_m = 1, selb = 0, sel = 1). Cell 1 loads q1 = 0, q2 = p0, dv = 0 at every ck edge; cells
    2 to 4 have their clocks low and their stage-3 nodes forced by the load gates: cell 2 q2 = not
    p1, cell 3 q2 = p2 xnor p1, cell 4 q1 = not (p3 or p2 or p1), mo = 0. The output retiming flops
    hold 0 (both qb = 1). Each rising-edge flop stage: x = its next state's complement (stage 1), y
    precharged high while its clock is low and y = not x while it is high (stage 2), qb = x as last
    evaluated; a falling-edge flop (b, c, f) is the complement: y discharged while ck is high and y =
    not x while it is low.
    ck_high: the level of ck at the operating point (the stage-2 nodes clocked by ck depend on it).
    """
    if not 10 <= n <= 25:
        raise ValueError(f"held_state: the restart load holds for N = 10..25, not {n}")
    p = [(n >> b) & 1 for b in range(5)]
    s = {"xr0.m": 1, "xr0.mb": 0, "xr0.mf": 1, "xr0.s": 0, "xr0.sf": 0, "r0": 1, "r0b": 0,
         "xh1.x": 1, "xh1.y": 0 if ck_high else 1, "h1qb": 1, "h1q": 0,
         "b_x": 0, "b_y": 0 if ck_high else 1, "b_qb": 0, "b_q": 1,
         "xh2.x": 0, "xh2.y": 1, "h2qb": 0, "hold": 1, "hold_b": 0,
         "c_x": 0, "c_y": 0 if ck_high else 1, "c_qb": 0, "c_q": 1,
         "s_m": 1, "selb": 0, "sel": 1,
         "dv": 0, "r_x": 1, "r_y": 0 if ck_high else 1, "r_qb": 1, "f_x": 1, "f_y": 0, "f_qb": 1}
    # cell 1: xa = 1 (hold), xb = not p0, xc = 1 (hold_b = 0); stage 3 holds qb = x
    xb = 1 - p[0]
    s.update({"x1.xa": 1, "x1.ya": 0 if ck_high else 1, "x1.q1b": 1, "o1": 0,
              "x1.xb": xb, "x1.yb": (1 - xb) if ck_high else 1, "x1.q2b": xb,
              "x1.xc": 1, "x1.yc": 0 if ck_high else 1, "x1.dvb": 1})
    u = 1 - (p[3] | p[2] | p[1])
    cells = {  # cell: (q1, q2, modin, p, output net, modout nets)
        2: (0, 1 - p[1], 0, p[1], "o2", ("m2", "m2b")),
        3: (0, 1 - (p[2] ^ p[1]), 1 - p[4], p[2], "o3c", ("m3", "m3b")),
        4: (u, 0, 1, p[3], "o4", ("m4", "m4b")),
    }
    for c, (q1, q2, modin, pc, out, (mo, mob)) in cells.items():
        k = f"x{c}"
        s.update({f"{k}.xa": q1 | q2, f"{k}.ya": 1, f"{k}.q1b": 1 - q1, out: q1,
                  f"{k}.xb": 1 - (q1 & modin & pc), f"{k}.yb": 1, f"{k}.q2b": 1 - q2,
                  f"{k}.xc": 1 - (q1 & modin), f"{k}.yc": 1, mo: 0, mob: 1})
    s["mi3"] = cells[3][2]
    return s


def ic_lines(instance, n=24, vdd=None, ck_high=False, overrides=None):
    """.ic lines that set every state node of divider instance INSTANCE held in restart, p = N.

    With these lines and no uic, ngspice's operating point converges with the divider inside a
    larger deck: .ic forces the nodes during the operating point only. The deck must hold restart
    high at t = 0 and up to the first reference rising edge, and have p = N from t = 0. vdd: the
    supply of the divider (the corner's, SIGNOFF_VDD, when not given); ck_high: ck's level at t = 0;
    overrides: {node: level} in place of the held state's.
    Example: ic_lines("xdiv", 24) -> [".ic v(xdiv.r0)=0.7", ...].
    """
    if vdd is None:
        vdd = spicelib.param("vdd")
    state = held_state(n, ck_high) | (overrides or {})
    return [f".ic v({instance}.{node})={vdd if level else 0:g}" for node, level in state.items()]


# ---------------------------------------------------------------------------------------------
# Measurement: div edge times -> counts, restart error, worst value, power
# ---------------------------------------------------------------------------------------------

def counts(div_rises, t_ck, t_from=-np.inf, t_to=np.inf, tol=0.25):
    """Whole ck periods between successive div rising edges that lie in [t_from, t_to].

    Each interval over t_ck must be within tol of an integer; one that is not (a garbled edge, a
    wrong period) raises ValueError, as do fewer than two edges in the window.
    """
    e = np.asarray(div_rises, dtype=float)
    if t_ck <= 0 or not np.isfinite(t_ck):
        raise ValueError("counts: the ck period must be positive")
    e = e[(e >= t_from) & (e <= t_to)]
    if len(e) < 2:
        raise ValueError("counts: fewer than two div edges in the window")
    n = np.diff(e) / t_ck
    if np.any(n <= 0):
        raise ValueError("counts: div edge times do not increase")
    k = np.rint(n)
    if np.any(np.abs(n - k) > tol):
        raise ValueError(f"counts: an interval is not a whole number of ck periods: {np.round(n, 2)}")
    return [int(x) for x in k]


def restart_error(ref_rises, restart_fall, div_rises, n, t_ck):
    """(error, ref0): the first div rising edge after a release against ref0 + N t_ck.

    ref0 is the first reference rising edge after restart falls (the releasing edge); in lock the
    next reference edge is ref0 + N t_ck, and the first div edge must meet it. Positive when div is
    late. Raises ValueError when ref0 or a div edge after ref0 is missing, or when the first div
    edge is more than two ck periods from ref0 + N t_ck (a wrong first count).
    """
    if t_ck <= 0 or n <= 0:
        raise ValueError("restart_error: N and the ck period must be positive")
    ref = np.asarray(ref_rises, dtype=float)
    after = ref[ref > restart_fall]
    if len(after) == 0:
        raise ValueError("restart_error: no reference rising edge after the release")
    ref0 = float(after[0])
    div = np.asarray(div_rises, dtype=float)
    div = div[div > ref0]
    if len(div) == 0:
        raise ValueError("restart_error: no div edge after the release")
    err = float(div[0] - (ref0 + n * t_ck))
    if abs(err) > 2 * t_ck:
        raise ValueError(f"restart_error: first div edge {err / t_ck:+.2f} ck periods from ref0 + N T: "
                         "a wrong first count")
    return err, ref0


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)):
        raise ValueError("worst_signed: no values, or a value that is not finite")
    return max(v, key=abs)


def taking_edge(ck_rises, ck_falls, div_first, n):
    """(time, "rise" or "fall"): the ck edge that took a release. The first div edge is retimed by the
    latest ck edge before it, of either polarity, N - 1/2 ck periods after the edge that took the
    release: 2N - 1 edges back in the merged edge list. Raises ValueError when too few ck edges
    precede the div edge."""
    edges = sorted([(float(t), "rise") for t in ck_rises] + [(float(t), "fall") for t in ck_falls])
    before = [e for e in edges if e[0] < div_first]
    if n < 1 or len(before) < 2 * n:
        raise ValueError("taking_edge: fewer than 2N ck edges before the first div edge")
    return before[-1 - (2 * n - 1)]


def delay_after(src_edges, dst_rises, max_s):
    """For each dst edge, the time since the latest src edge before it (s); all within max_s."""
    src = np.sort(np.asarray(src_edges, dtype=float))
    out = []
    for t in dst_rises:
        before = src[src < t]
        if len(before) == 0:
            raise ValueError("delay_after: a destination edge precedes every source edge")
        d = t - before[-1]
        if d > max_s:
            raise ValueError("delay_after: no source edge within the limit before a destination edge")
        out.append(d)
    if not out:
        raise ValueError("delay_after: no destination edge")
    return np.array(out)


def widths(rises, falls):
    """High time of each pulse: for each rising edge, the first falling edge after it."""
    f = np.asarray(falls, dtype=float)
    out = []
    for r in rises:
        later = f[f > r]
        if len(later) == 0:
            raise ValueError("widths: a pulse has no falling edge")
        out.append(later[0] - r)
    if not out:
        raise ValueError("widths: no pulse")
    return np.array(out)


def mean_between(t, y, a, b):
    """Time average of the piecewise-linear samples (t, y) over [a, b] (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not b > a or a < t[0] or b > t[-1]:
        raise ValueError("mean_between: the window is empty or outside the samples")
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    yw = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (b - a))


def trial_taken(t, sel, t_read, edge, vdd):
    """Whether the ck edge of polarity EDGE ("rise" or "fall") that a trial's release was placed
    ahead of took it, from the select latch's output sel (samples t, sel) at t_read: sel = 0 says a
    rising edge took the release, 1 a falling edge. Raises ValueError when t_read is outside the
    samples, or sel there is not within DECIDED x vdd of a rail (the trial is undecided)."""
    t = np.asarray(t, dtype=float)
    sel = np.asarray(sel, dtype=float)
    if edge not in ("rise", "fall"):
        raise ValueError(f"trial_taken: edge {edge!r} is not rise or fall")
    if len(t) < 2 or not t[0] <= t_read <= t[-1]:
        raise ValueError("trial_taken: the reading time is outside the run")
    v = float(np.interp(t_read, t, sel))
    if DECIDED * vdd < v < (1 - DECIDED) * vdd:
        raise ValueError(f"trial_taken: sel = {v:.3f} V at {t_read * 1e9:.4f} ns: the {edge} trial is undecided")
    fell = v >= (1 - DECIDED) * vdd          # a falling edge took it
    return fell if edge == "fall" else not fell


def bisect_leads(trial, brackets, steps):
    """Bisection of each edge's release lead: {edge: (lo, hi)} whose final bracket holds the
    aperture, lo a lead seen missed and hi one seen taken.

    trial({edge: lead}) -> {edge: taken} runs one deck with a release at each lead. A lead above the
    aperture is taken by its own ck edge, one below it missed. Each of the `steps` decks halves
    every bracket. Raises ValueError when an end of a final bracket was never seen (every trial
    said the same: the aperture is outside the starting bracket) or a trial gave no answer for an
    edge."""
    state = {e: [lo, hi, False, False] for e, (lo, hi) in brackets.items()}
    for _ in range(steps):
        leads = {e: 0.5 * (b[0] + b[1]) for e, b in state.items()}
        taken = trial(leads)
        for e, b in state.items():
            if e not in taken:
                raise ValueError(f"bisect_leads: the trial gave no answer for the {e} edge")
            if taken[e]:
                b[1], b[3] = leads[e], True
            else:
                b[0], b[2] = leads[e], True
    for e, (lo, hi, seen_lo, seen_hi) in state.items():
        if not (seen_lo and seen_hi):
            side = "taken" if seen_hi else "missed"
            raise ValueError(f"bisect_leads: every {e} trial was {side}: the {e} aperture is outside "
                             f"{brackets[e][0] * 1e12:.1f} to {brackets[e][1] * 1e12:.1f} ps")
    return {e: (b[0], b[1]) for e, b in state.items()}


def search_fmax(count_ok, f_start, ratio=FMAX_RATIO, steps=FMAX_STEPS, bisect=FMAX_BISECT):
    """(highest clock counted right, lowest counted wrong, right at f_start): count_ok(f) -> bool
    runs the count deck at clock f. From f_start the clock steps by `ratio`, up while the counts are
    right (down while they are wrong), at most `steps` times; then `bisect` steps of a bisection in
    ratio between the last right and the first wrong clock. A clock never counted right within the
    steps down gives 0 as the highest. Raises ValueError when the counts are still right after the
    steps up (no limit found) or on a bad argument."""
    if not (f_start > 0 and ratio > 1 and steps >= 1 and bisect >= 0):
        raise ValueError("search_fmax: the start, ratio and step counts must be positive")
    ok_start = bool(count_ok(f_start))
    good, bad = (f_start, None) if ok_start else (None, f_start)
    for _ in range(steps):
        if good is not None and bad is not None:
            break
        if bad is None:
            f = good * ratio
            good, bad = (f, None) if count_ok(f) else (good, f)
        else:
            f = bad / ratio
            good, bad = (f, bad) if count_ok(f) else (None, f)
    if bad is None:
        raise ValueError(f"search_fmax: still counting right at {good / 1e9:.2f} GHz after {steps} steps up: "
                         "no limit found")
    if good is None:
        return 0.0, bad, ok_start
    for _ in range(bisect):
        f = (good * bad) ** 0.5
        if count_ok(f):
            good = f
        else:
            bad = f
    return good, bad, ok_start


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def pwl(points, edge=20e-12):
    """PWL text from (time, level) pairs in time order; level 1 = vdd, 0 = 0; edges of `edge` s."""
    out, last = [], None
    for t, level in points:
        v = "{vdd}" if level else "0"
        if last is None:
            out.append(f"0 {v}")
        elif level != last:
            out.append(f"{t:.5e} {'{vdd}' if last else '0'} {t + edge:.5e} {v}")
        last = level
    return " ".join(out)


def bits(n, changes):
    """p4..p0 PWL texts for N = n at t = 0 then each (t, N) in changes."""
    return {b: pwl([(0, (n >> b) & 1)] + [(t, (m >> b) & 1) for t, m in changes]) for b in range(5)}


def pulses(times, width=150e-12):
    """(time, level) points of rising steps at each of `times`, each `width` high."""
    pts = [(0, 0)]
    for t in times:
        pts += [(t, 1), (t + width, 0)]
    return pts


def ck_source(falls, t_stop):
    """PWL of the ck source: high, a falling step at each of `falls` (the ck rise after the kit
    inverter) and a rising step half-way to the next one."""
    pts = [(0, 1)]
    for k, t in enumerate(falls):
        nxt = falls[k + 1] if k + 1 < len(falls) else t_stop
        pts += [(t, 0), (t + 0.5 * (nxt - t), 1)]
    return pwl(pts, EDGE)


def deck(ck_pwl, ref_pts, restart_pts, p_pwl, n_held, probes, t_stop, shunt=False):
    """Bench sources, each through 100 ohm into a kit cell with 15 to 20 ps edges (ck into an
    inverter, the DCO tap's stand-in; ref and restart into buffers); p (static while the divider
    counts) straight from its source impedance. The divider's own supply Vdiv gives its power.
    shunt: 1 Gohm from every node to ground (the restart deck's operating point at slow and cold)."""
    lines = [
        f".include {spicelib.workdir() / KIT_FILE}",
        "Vsup vdd 0 {vdd}",
        "Vdiv vddd 0 {vdd}",
        "Vss vss 0 0",
        f"Vck ckp 0 PWL({ck_pwl})",
        "Rck ckp ckr {100*res_scale}",
        "Xck ckr vdd vss ck INVx2_ASAP7_75t_L_cdl",
        f"Vref refp 0 PWL({pwl(ref_pts)})",
        "Rref refp refr {100*res_scale}",
        "Xref refr vdd vss ref BUFx2_ASAP7_75t_L_cdl",
        f"Vrs rsp 0 PWL({pwl(restart_pts)})",
        "Rrs rsp rsr {100*res_scale}",
        "Xrs rsr vdd vss restart BUFx2_ASAP7_75t_L_cdl",
    ]
    for bit in range(4, -1, -1):
        lines += [f"Vp{bit} pp{bit} 0 PWL({p_pwl[bit]})", f"Rp{bit} pp{bit} p{bit} {{100*res_scale}}"]
    lines += [
        "Xdut vddd vss ck ref restart p4 p3 p2 p1 p0 div divider",
        "Xtdc div vdd vss divt BUFx2_ASAP7_75t_L_cdl",   # next stages: the TDC's div input buffer
        "Xcnt div vdd vss divc INVx2_ASAP7_75t_L_cdl",   # and the frequency counter's clock buffer
        "Cw_divt divt vss {cw}",
        "Cw_divc divc vss {cw}",
        "Cl_divt divt vss {2f*cap_scale}",                # the TDC's replica input and its wire
        "Cl_divc divc vss {2f*cap_scale}",                # the counter's first flops and their wire
        "Cw_ckr ckr vss {cw}",
        "Cw_refr refr vss {cw}",
        "Cw_rsr rsr vss {cw}",
    ]
    lines += ic_lines("xdut", n_held)
    # rshunt: with slow transistors at 10 C or below a net that the held state leaves free, tied to
    # the rest by little more than leakage, left the restart deck without an operating point;
    # 1 Gohm on every node (0.7 nA at most) gives it one and moves tt's figures by under 1e-3 T_dco
    lines += ["", ".options method=trap klu" + (" rshunt=1e9" if shunt else ""),
              f".tran {MAX_STEP} {t_stop:.5e}",   # no uic: the operating point holds the divider
              ".control", "run", "rusage", f"wrdata {{file}} {' '.join(probes)}", "quit", ".endc"]
    return "\n".join(lines)


def run_deck(name, body, probes):
    folder = spicelib.workdir()
    out = folder / f"{name}.dat"
    if out.exists():
        out.unlink()
    _, cpu = spicelib.run_timed(name, body.replace("{file}", str(out)))
    _cpu["decks"] += 1
    _cpu["s"] += cpu
    try:
        return wave.read_wrdata(out, probes)
    except ValueError as err:
        raise spicelib.SimulationFailed(f"{name}: {err}") from None


def rises(data, name, vdd):
    return wave.edges(data["time"], data[name], vdd / 2, rising=True)


def falls(data, name, vdd):
    return wave.edges(data["time"], data[name], vdd / 2, rising=False)


def write_kit():
    kitcells.write_cdl(KIT, spicelib.workdir() / KIT_FILE)


# ---------------------------------------------------------------------------------------------
# Counts and the top count frequency
# ---------------------------------------------------------------------------------------------

def count_run(f_ck, vdd, name="div_count", timing=False):
    """N = 23 and 12 at ck frequency f_ck, one release each; p is changed while the divider is held.

    A segment: restart falls, a reference edge releases, the first div edge comes N - 1/2 ck
    periods after the ck edge (of either polarity) that takes the release, then one whole count of
    N; restart is raised again and taken at a reference edge, p changes, and the next segment's
    release follows. Returns (right, delay, width): right when both counts are N (a wrong count, a
    garbled interval or a missing div edge is a wrong count); with timing, the median ck-to-div
    delay and the shortest div pulse when right, else None. Raises SimulationFailed when the run fails or ck
    does not follow its source (a ck edge missing: the bench's driver, not the divider).
    """
    t_ck = 1 / f_ck
    t_stop_guess = 0.3e-9 + sum((2 * n + 8) * t_ck for n in COUNT_N)
    ck_falls = list(np.arange(0.1e-9, t_stop_guess, t_ck))
    ref, restart, p_changes, segments = [], [(0, 1)], [], []
    t = 0.3e-9                                          # release of the held operating point
    for k, n in enumerate(COUNT_N):
        if k:
            cap = t                                     # restart taken, hold set two ck edges later
            ref.append(cap)
            p_changes.append((cap + 4 * t_ck, n))
            t = cap + 6 * t_ck
        restart += [(t - 0.1e-9, 0), (t + 0.1e-9, 1)]
        ref.append(t)
        end = t + (2 * n + 1.5) * t_ck                  # first div edge (N - 1/2), one count of N
        segments.append((n, t, end))
        t = end
    t += 3 * t_ck                                       # the last div pulse ends (2 + p0 ck periods)
    ck_falls = [f for f in ck_falls if f < t - 0.5 * t_ck]
    probes = ["v(ck)", "v(div)"]
    body = deck(ck_source(ck_falls, t), pulses(ref), restart, bits(COUNT_N[0], p_changes), COUNT_N[0],
                probes, t)
    data = run_deck(name, body, probes)
    ck = rises(data, "v(ck)", vdd)
    if len(ck) != len(ck_falls):
        raise spicelib.SimulationFailed(f"{name}: {len(ck)} ck rises for {len(ck_falls)} source steps at "
                                        f"{f_ck / 1e9:.3f} GHz: ck does not follow its source")
    t_meas = float(np.mean(np.diff(ck)))
    div = rises(data, "v(div)", vdd)
    try:
        for n, a, b in segments:
            if counts(div, t_meas, a, b) != [n]:
                return False, None, None
    except ValueError:
        return False, None, None
    if not timing:
        return True, None, None
    div = div[div > segments[0][1]]                     # edges after the first release
    # div is retimed by a rising or a falling ck edge (the release's phase picks which): the delay
    # is from the latest ck edge of either polarity
    d = delay_after(np.concatenate((ck, falls(data, "v(ck)", vdd))), div, 0.5 * t_ck)
    w = widths(div, falls(data, "v(div)", vdd))
    return True, float(np.median(d)), float(np.min(w))


def fmax_run(corner, vdd):
    """The count at the corner's count clock, then the search of the top count frequency:
    (right at the count clock, its delay, its width, highest clock counted right, lowest wrong)."""
    start = {}

    def count_ok(f):
        k = len(trials)
        right, delay, width = count_run(f, vdd, name=f"div_count_{k}", timing=k == 0)
        trials.append((f, right))
        if k == 0:
            start.update(delay=delay, width=width)
        return right

    trials = []
    f_good, f_bad, ok = search_fmax(count_ok, top_clock(corner))
    print("divider bench: counts at " + ", ".join(f"{f / 1e9:.3f} GHz {'right' if r else 'wrong'}" for f, r in trials),
          file=sys.stderr)
    return ok, start["delay"], start["width"], f_good, f_bad


# ---------------------------------------------------------------------------------------------
# Releases: the apertures, the restart alignment
# ---------------------------------------------------------------------------------------------

def plan(releases, t0=0.1e-9):
    """Source times of a deck of releases, each (N, edge, lead, periods): ck at N x 250 MHz for 4
    held periods, then the reference edge that releases `lead` s ahead of the ck source's step of
    polarity `edge` (its falling step, a ck rise, for "rise"; its rising step half a period later
    for "fall"), and `periods` ck periods from the held ones' end before the next release's.
    Between releases restart is taken again half a ck period before the new N's periods start,
    hold is set two ck edges later, and p changes while held.
    Returns (ck source falls, reference edges, restart points, p changes, releases as
    (N, edge, lead, reference edge, source step, end of its periods), stop time)."""
    ck_falls, ref, restart, p_changes, out = [], [], [(0, 1)], [], []
    s = t0
    for k, (n, edge, lead, periods) in enumerate(releases):
        t_ck = 1 / (n * F_REF)
        if edge not in ("rise", "fall") or periods < 1:
            raise ValueError(f"plan: release {k}: edge {edge!r}, {periods} periods")
        if k:
            ref.append(s - 0.5 * t_ck)
            p_changes.append((s + 2.5 * t_ck, n))
        ck_falls += [s + j * t_ck for j in range(4)]
        s += 4 * t_ck
        step = s if edge == "rise" else s + 0.5 * t_ck
        r = step - lead
        restart += [(r - 0.15e-9, 0), (r + 0.1e-9, 1)]
        ref.append(r)
        ck_falls += [s + j * t_ck for j in range(periods)]
        s += periods * t_ck
        out.append((n, edge, lead, r, step, s))
    return ck_falls, ref, restart, p_changes, out, s


def aperture_trial(leads, vdd, name):
    """One deck of the bisection: at N = 24 a release `leads[edge]` ahead of each edge's source step,
    sel read half a ck period before the next release's restart is taken: {edge: taken}."""
    edges = sorted(leads, reverse=True)                 # rise first
    ck_falls, ref, restart, p_changes, rel, t_stop = plan(
        [(N_APERTURE, e, leads[e], FOLLOW) for e in edges])
    probes = ["v(xdut.sel)"]
    body = deck(ck_source(ck_falls, t_stop), pulses(ref), restart, bits(N_APERTURE, p_changes), N_APERTURE,
                probes, t_stop, shunt=True)
    data = run_deck(name, body, probes)
    t_ck = 1 / (N_APERTURE * F_REF)
    try:
        return {e: trial_taken(data["time"], data["v(xdut.sel)"], end - t_ck, e, vdd)
                for (_, e, _, _, _, end) in rel}
    except ValueError as err:
        raise spicelib.SimulationFailed(f"{name}: {err}") from None


def apertures(vdd=None):
    """The restart apertures at this corner, {"rise": s, "fall": s}, by a bisection of LEAD_STEPS
    decks at N = 24 (the kit cells' file written first). Raises SimulationFailed when a deck fails,
    a trial is undecided, or an aperture lies outside LEAD_BRACKET."""
    vdd = spicelib.param("vdd") if vdd is None else vdd
    write_kit()
    count = iter(range(LEAD_STEPS))
    try:
        brackets = bisect_leads(lambda leads: aperture_trial(leads, vdd, f"div_aperture_{next(count)}"),
                                {"rise": LEAD_BRACKET, "fall": LEAD_BRACKET}, LEAD_STEPS)
    except ValueError as err:
        raise spicelib.SimulationFailed(f"div_aperture: {err}") from None
    for e, (lo, hi) in brackets.items():
        print(f"divider bench: {e} aperture between {lo * 1e12:.2f} (missed) and {hi * 1e12:.2f} ps (taken)",
              file=sys.stderr)
    return {e: 0.5 * (lo + hi) for e, (lo, hi) in brackets.items()}


def mean_aperture():
    """The mean of the two restart apertures (s) at this corner, measured (apertures()): where a
    bench places its reference edge ahead of a ck edge so that the release is taken mid-way in the
    half-period window of that edge's polarity."""
    a = apertures()
    return 0.5 * (a["rise"] + a["fall"])


def restart_plan(apert):
    """Source times of the restart deck from the measured apertures {"rise": s, "fall": s}: ck source
    falls, reference edges, restart, p changes, releases (N, side, edge, reference edge, ck source
    step the aperture is taken at), stop time."""
    spec = []
    for k, (n, side, edge) in enumerate(RESTART):
        lead = apert[edge] + (SPAN if side == "taken" else -SPAN)   # ahead of or behind the aperture
        last = k + 1 == len(RESTART)
        spec.append((n, edge, lead, 2 * n + 2 if last else n + 1))
    ck_falls, ref, restart, p_changes, rel, s = plan(spec)
    r = rel[-1][3]
    ref.append(r + 1.5 * T_REF)                         # one reference edge inside the power window
    restart = restart[:-1]                              # the last release stays released
    releases = [(n, side, edge, r, step) for (n, side, edge), (_, _, _, r, step, _) in zip(RESTART, rel)]
    return ck_falls, sorted(ref), restart, p_changes, releases, s


def planned_edge(ck_rises, ck_falls, step, edge, side):
    """(time, polarity) of the ck edge that should take a release placed at the aperture of source
    step `step`: the first ck edge of polarity `edge` after the step when taken, else the next ck
    edge after that one (the other polarity)."""
    first = {"rise": np.asarray(ck_rises, dtype=float), "fall": np.asarray(ck_falls, dtype=float)}
    t = first[edge][first[edge] > step]
    if not len(t):
        raise ValueError("planned_edge: no ck edge after the source step")
    if side == "taken":
        return float(t[0]), edge
    other = "fall" if edge == "rise" else "rise"
    u = first[other][first[other] > t[0]]
    if not len(u):
        raise ValueError("planned_edge: no ck edge after the planned one")
    return float(u[0]), other


def restart_run(vdd, apert):
    """First div edge after each release at the locked frequency; power over one N = 24 division."""
    ck_falls, ref, restart, p_changes, releases, t_stop = restart_plan(apert)
    probes = ["v(ck)", "v(ref)", "v(restart)", "v(div)", "i(Vdiv)"]
    body = deck(ck_source(ck_falls, t_stop), pulses(ref), restart, bits(RESTART[0][0], p_changes),
                RESTART[0][0], probes, t_stop, shunt=True)
    data = run_deck("div_restart", body, probes)
    ck = rises(data, "v(ck)", vdd)
    ckf = falls(data, "v(ck)", vdd)
    ref_r = rises(data, "v(ref)", vdd)
    rs_f = falls(data, "v(restart)", vdd)
    div = rises(data, "v(div)", vdd)
    result = []
    for n, side, edge, r, step in releases:
        t_ck = 1 / (n * F_REF)
        fall = rs_f[(rs_f < r) & (rs_f > r - 0.3e-9)]
        if len(fall) != 1:
            raise spicelib.SimulationFailed(f"div_restart: no restart fall before the release at N = {n}")
        err, ref0 = restart_error(ref_r, fall[0], div, n, t_ck)
        # the release must have been taken by the ck edge its side names: else the aperture moved
        e_s, pol_s = planned_edge(ck, ckf, step, edge, side)
        e, pol = taking_edge(ck, ckf, div[div > ref0][0], n)
        if pol != pol_s or abs(e - e_s) > 0.25 * t_ck:
            raise spicelib.SimulationFailed(
                f"div_restart: the {side} release at the {edge} aperture, N = {n}, was taken by a ck {pol} "
                f"{(e - e_s) / t_ck:+.1f} ck periods from the {pol_s} planned: the aperture measured at "
                f"N = {N_APERTURE} does not hold at N = {n} within {SPAN * 1e12:.0f} ps")
        result.append((n, f"{side} at {edge}", err, e - ref0))
    # power: the last release's first and second div edges bound one division cycle
    n_last = releases[-1][0]
    last = div[div > ref0]
    if len(last) < 2 or counts(last[:2], 1 / (n_last * F_REF)) != [n_last]:
        raise spicelib.SimulationFailed("div_restart: the last release does not count one whole N")
    power = -mean_between(data["time"], data["i(Vdiv)"], last[0], last[1]) * vdd
    return result, power


def measure():
    """Every deck at this corner: {figure: value}, the figures the bench prints (also for the model
    bench, which fits the behavioural divider from them)."""
    corner = spicelib.corner()
    vdd = spicelib.param("vdd")
    top_clock(corner)                                   # a missing one fails before any run
    apert = apertures(vdd)
    ok, delay, width, f_good, f_bad = fmax_run(corner, vdd)
    result, power = restart_run(vdd, apert)
    errs = [e for _, _, e, _ in result]
    fracs = [e * n * F_REF for n, _, e, _ in result]
    for (n, side, e, phase), frac in zip(result, fracs):
        print(f"divider bench: N = {n} {side}: taken by the ck edge {phase * 1e12:.1f} ps after ref0, "
              f"first div edge {e * 1e12:+.1f} ps ({frac:+.3f} T_dco)", file=sys.stderr)
    print(f"divider bench: counts right up to {f_good / 1e9:.3f} GHz, wrong at {f_bad / 1e9:.3f} GHz; "
          f"{_cpu['decks']} decks, {_cpu['s']:.1f} CPU s of ngspice", file=sys.stderr)
    fig = {
        "div_aperture_rise_ps": apert["rise"] * 1e12,
        "div_aperture_fall_ps": apert["fall"] * 1e12,
        "div_count_ok": 1 if ok else 0,
        "div_fmax_ghz": f_good / 1e9,
        "restart_err_ps": worst_signed(errs) * 1e12,
        "restart_err_frac": worst_signed(fracs),
        "restart_err_frac_min": min(fracs),
        "restart_err_frac_max": max(fracs),
        "power_mw": power * 1e3,
    }
    if ok:
        fig.update(div_delay_ps=delay * 1e12, div_width_ps=width * 1e12)
    return fig


def delay_only():
    """The count run alone at this corner's count clock (for the loop bench): {div_count_ok,
    div_delay_ps}, the ck-to-div delay over the run's div edges. Raises when the counts are wrong."""
    corner = spicelib.corner()
    write_kit()
    ok, delay, _ = count_run(top_clock(corner), spicelib.param("vdd"), timing=True)
    if not ok:
        raise spicelib.SimulationFailed("div_count: the divider did not count N = 23 and 12 right")
    return {"div_count_ok": 1, "div_delay_ps": delay * 1e12}


def main():
    write_kit()
    for name, value in measure().items():
        spicelib.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError) as err:
        print(f"divider bench: {err}", file=sys.stderr)
        sys.exit(1)
