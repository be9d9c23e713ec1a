"""Clock measurements on ngspice waveforms: edges, frequency, phase error, lock, step response, spur.

Pure functions on numpy arrays, used by the loop bench and the sizing tables. Every function
raises ValueError on an input it cannot measure (too few edges, ambiguous pairs, a garbled file):
a measurement that cannot be made is never returned as a zero.

Conventions: times in seconds; a phase error is the divided clock's edge minus the reference's
edge, positive when the divided clock is late.
"""

import math
from pathlib import Path

import numpy as np


# ---------------------------------------------------------------------------------------------
# Reading ngspice `wrdata` files
# ---------------------------------------------------------------------------------------------

def read_wrdata(path, names, increasing=True, single_scale=False):
    """Read an ngspice `wrdata` ascii file written as `wrdata FILE v1 v2 ...`.

    The file holds one row per time point: `t v1 t v2 ...` (one scale column before each vector),
    or `t v1 v2 ...` when ngspice's `wr_singlescale` is set (pass single_scale=True). Returns {"time": t, name: values}.
    A missing or empty file, a row of the wrong width, non-numeric text, a scale column that
    differs between vectors, or (with increasing=True, as for a transient's time) a scale that does
    not increase raises ValueError. A DC sweep that runs downward passes increasing=False.
    """
    names = list(names)
    if not names:
        raise ValueError("read_wrdata: no vector names given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"read_wrdata: {path} does not exist")
    rows = []
    width = None
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"read_wrdata: {path}:{lineno}: non-numeric text: {line.strip()[:60]!r}") from None
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise ValueError(f"read_wrdata: {path}:{lineno}: {len(row)} columns, expected {width}")
        rows.append(row)
    if not rows:
        raise ValueError(f"read_wrdata: {path} is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"read_wrdata: {path} holds nan or inf")
    n = len(names)
    if not single_scale and width == 2 * n:
        t = data[:, 0]
        for k in range(1, n):
            if not np.array_equal(data[:, 2 * k], t):
                raise ValueError(f"read_wrdata: {path}: scale column of {names[k]} differs from the first")
        values = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    elif single_scale and width == n + 1:
        t = data[:, 0]
        values = {name: data[:, k + 1] for k, name in enumerate(names)}
    else:
        raise ValueError(f"read_wrdata: {path}: {width} columns do not hold the {n} vectors {names}")
    if len(t) < 2 or (increasing and np.any(np.diff(t) < 0)):
        raise ValueError(f"read_wrdata: {path}: the scale does not increase")
    out = {"time": t}
    out.update(values)
    return out


# ---------------------------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------------------------

def edges(t, v, level, rising=True):
    """Times at which v crosses `level` upward (rising) or downward (falling), by linear interpolation.

    A sample exactly at the level counts once, on the side that the waveform leaves it to.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("edges: t and v must be 1-D arrays of the same length (2 or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("edges: nan or inf in the waveform")
    above = v >= level if rising else v <= level
    # a crossing between samples i and i+1: not past the level at i, past it at i+1
    i = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = v[i], v[i + 1]
    frac = (level - v0) / (v1 - v0)
    return t[i] + frac * (t[i + 1] - t[i])


def periods(edge_times):
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or len(e) < 2:
        raise ValueError("periods: need two or more edges")
    p = np.diff(e)
    if np.any(p <= 0):
        raise ValueError("periods: edge times do not increase")
    return p


def frequency(edge_times):
    """Mean frequency over the whole periods between the first and the last edge (Hz)."""
    e = np.asarray(edge_times, dtype=float)
    p = periods(e)
    return len(p) / (e[-1] - e[0])


def period_jitter_rms(edge_times):
    """RMS deviation of the periods from their mean (s); needs three or more edges."""
    p = periods(edge_times)
    if len(p) < 2:
        raise ValueError("period_jitter_rms: need three or more edges")
    return float(np.std(p))


def duty_cycle(rise_times, fall_times):
    """Mean high time over mean period, from the rising and falling edges of one clock (0..1)."""
    r = np.asarray(rise_times, dtype=float)
    f = np.asarray(fall_times, dtype=float)
    if len(r) < 2:
        raise ValueError("duty_cycle: need two or more rising edges")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        inside = f[(f > a) & (f < b)]
        if len(inside) != 1:
            raise ValueError("duty_cycle: each period must hold exactly one falling edge")
        highs.append(inside[0] - a)
    return float(np.mean(highs) / np.mean(np.diff(r)))


def transition_times(t, v, v_from, v_to, t_start=-math.inf, max_s=math.inf):
    """Each time from crossing v_from to the next crossing of v_to (a rise if v_to > v_from).

    E.g. the 10-90 % rise time with v_from = 0.1 VDD, v_to = 0.9 VDD. Transitions that start
    before t_start are left out; one that takes longer than max_s, or fewer than two found,
    raises ValueError.
    """
    if v_to == v_from:
        raise ValueError("transition_times: the two levels are equal")
    rising = v_to > v_from
    a = edges(t, v, v_from, rising=rising)
    b = edges(t, v, v_to, rising=rising)
    a = a[a >= t_start]
    spans = []
    for x in a:
        nxt = b[b > x]
        if len(nxt):
            spans.append(nxt[0] - x)
    spans = np.array(spans)
    if len(spans) < 2:
        raise ValueError("transition_times: fewer than two transitions to time")
    if np.any(spans > max_s):
        raise ValueError("transition_times: a transition is slower than the limit")
    return spans


def edge_delays(src_edges, dst_edges, max_s):
    """For each source edge, the time to the next destination edge, which must come within max_s."""
    src = np.asarray(src_edges, dtype=float)
    dst = np.asarray(dst_edges, dtype=float)
    j = np.searchsorted(dst, src, side="right")
    has = j < len(dst)
    if np.count_nonzero(has) < 1:
        raise ValueError("edge_delays: no destination edge follows a source edge")
    d = dst[j[has]] - src[has]
    if np.any(d >= max_s):
        raise ValueError("edge_delays: a destination edge does not follow its source edge within the limit")
    return d


# ---------------------------------------------------------------------------------------------
# Phase error and lock
# ---------------------------------------------------------------------------------------------

def phase_error(ref_edges, div_edges):
    """For each reference edge, the nearest divided edge minus the reference edge (s).

    Positive when the divided clock is late. Reference edges before the first or after the last
    divided edge by more than half a reference period are left out. A pair is unambiguous when the
    error lies within half the local reference period and consecutive reference edges take
    consecutive divided edges; otherwise ValueError (a cycle slip or a frequency far off is not a
    phase error).
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if len(ref) < 2 or len(div) < 1:
        raise ValueError("phase_error: need two or more reference edges and one or more divided edges")
    t_ref = periods(ref)
    half = 0.5 * np.concatenate([t_ref, t_ref[-1:]])
    j = np.searchsorted(div, ref)
    j_lo = np.clip(j - 1, 0, len(div) - 1)
    j_hi = np.clip(j, 0, len(div) - 1)
    d_lo = div[j_lo] - ref
    d_hi = div[j_hi] - ref
    take_lo = np.abs(d_lo) <= np.abs(d_hi)
    err = np.where(take_lo, d_lo, d_hi)
    pair = np.where(take_lo, j_lo, j_hi)
    covered = (ref >= div[0] - half) & (ref <= div[-1] + half)
    err, pair, half = err[covered], pair[covered], half[covered]
    if len(err) == 0:
        raise ValueError("phase_error: no reference edge lies within the divided record")
    if np.any(np.abs(err) >= half):
        k = int(np.argmax(np.abs(err) >= half))
        raise ValueError(f"phase_error: reference edge {k} has no divided edge within half a period")
    if np.any(np.diff(pair) != 1):
        # one divided edge a reference cycle: a shared or a skipped divided edge is a frequency error
        raise ValueError("phase_error: divided edges do not pair one to one with reference edges")
    return err


def locked(phase_err, bound_s, hold):
    """(True, k) when, from index k to the end, |phase error| <= bound_s for at least `hold` cycles.

    k is the first index of the last run inside the band: where the error entered for good
    (the settling index). (False, None) when the record ends outside the band or the final run
    is shorter than `hold`.
    """
    e = np.asarray(phase_err, dtype=float)
    if e.ndim != 1 or len(e) == 0 or not np.all(np.isfinite(e)):
        raise ValueError("locked: the phase error must be a non-empty finite 1-D array")
    if bound_s <= 0 or hold < 1:
        raise ValueError("locked: bound must be positive and hold at least 1")
    outside = np.nonzero(np.abs(e) > bound_s)[0]
    k = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(e) - k >= hold:
        return True, k
    return False, None


def static_phase_ps(phase_err, settled_from):
    """Mean of the phase error from index settled_from on, in ps."""
    e = np.asarray(phase_err, dtype=float)
    if settled_from is None or settled_from < 0 or settled_from >= len(e):
        raise ValueError("static_phase_ps: no settled part")
    return float(np.mean(e[settled_from:]) * 1e12)


# ---------------------------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------------------------

def step_response(t, y, t_step, y_initial, y_final, band):
    """Settling time and overshoot of a step response sampled at times t.

    The step goes from y_initial to y_final at t_step. Settling time: from t_step to the first
    sample after which y stays within band x |step| of y_final. Overshoot: the largest excursion
    beyond y_final in the direction of the step, as a fraction of the step (0 when none).
    Raises if the record after the step never settles.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or len(t) < 2:
        raise ValueError("step_response: t and y must be arrays of the same length")
    step = y_final - y_initial
    if step == 0:
        raise ValueError("step_response: the step is zero")
    after = t >= t_step
    if not np.any(after):
        raise ValueError("step_response: no sample after the step")
    ta, ya = t[after], y[after]
    out = np.nonzero(np.abs(ya - y_final) > band * abs(step))[0]
    if len(out) and out[-1] == len(ya) - 1:
        raise ValueError("step_response: the response has not settled by the end of the record")
    k = 0 if len(out) == 0 else int(out[-1]) + 1
    settle = float(ta[k] - t_step)
    excess = (ya - y_final) / step
    overshoot = float(max(0.0, np.max(excess)))
    return settle, overshoot


# ---------------------------------------------------------------------------------------------
# Reference spur
# ---------------------------------------------------------------------------------------------

def spur_dbc(edge_times, f_out, f_ref, drift_order=1):
    """Reference spur of a clock from its edge times (dBc).

    The phase of each edge against the best-fit polynomial in the edge count of order drift_order
    (1: a straight line, the ideal clock; 3 takes out a loop's slow correction as well),
    phi_k = 2 pi f_out (t_k - t_fit_k), is fitted by least squares with a cos and a sin at f_ref
    together with the polynomial; a small phase modulation of amplitude A rad puts a sideband of
    A/2 on each side: 20 log10(A/2) dBc. The record must span two reference periods or more.
    """
    if drift_order not in (1, 2, 3):
        raise ValueError("spur_dbc: the drift's order must be 1, 2 or 3")
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or len(e) < 8 or not np.all(np.isfinite(e)):
        raise ValueError("spur_dbc: need eight or more finite edge times")
    periods(e)
    if f_out <= 0 or f_ref <= 0:
        raise ValueError("spur_dbc: frequencies must be positive")
    if e[-1] - e[0] < 2.0 / f_ref:
        raise ValueError("spur_dbc: the record is shorter than two reference periods")
    k = np.arange(len(e), dtype=float)
    x = e - e[0]
    w = 2 * math.pi * f_ref * x
    # edge time = t0 + k T + (phase modulation)/(2 pi f_out): fit line and tone together
    u = k / k[-1]
    a = np.column_stack([np.cos(w), np.sin(w)] + [u ** j for j in range(drift_order + 1)])
    coef, *_ = np.linalg.lstsq(a, x, rcond=None)
    amp_s = math.hypot(coef[0], coef[1])
    amp_rad = 2 * math.pi * f_out * amp_s
    if amp_rad == 0:
        return -math.inf
    return 20 * math.log10(amp_rad / 2)


def counts_between(div_edges, ck_edges):
    """Clock edges between each pair of successive divided edges: [number of ck edges in [d_k, d_k+1)].

    A divider by N gives N for each pair. The ck record must cover every interval; fewer than two
    divided edges, an interval outside the ck record, or edges that do not increase raise ValueError.
    """
    div = np.asarray(div_edges, dtype=float)
    ck = np.asarray(ck_edges, dtype=float)
    if div.ndim != 1 or len(div) < 2 or ck.ndim != 1 or len(ck) < 2:
        raise ValueError("counts_between: need two or more divided edges and a clock record")
    if np.any(np.diff(div) <= 0) or np.any(np.diff(ck) <= 0):
        raise ValueError("counts_between: edge times do not increase")
    if div[0] < ck[0] or div[-1] > ck[-1]:
        raise ValueError("counts_between: the divided edges lie outside the clock record")
    index = np.searchsorted(ck, div, side="left")
    return [int(n) for n in np.diff(index)]
