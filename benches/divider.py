"""Divider bench: counts at the highest clock of the corner, restart alignment (R3), delay, width, power.

Runs (decks in $SIGNOFF_DIR):
  div_count      ck at the corner's top DCO frequency (PULSE through 100 ohm into a kit inverter);
                 N = 24, then 16, then 12, each after a restart (p changed while held).
                 Gives div_count_ok, div_fmax_ghz, div_delay_ps, div_width_ps.
  div_restart_N  N = 12, 15, 16, 24, ck = N x 250 MHz (the locked frequency); restart released at a
                 reference rising edge; the first div edge against the next reference rising edge.
                 Gives restart_err_ps, restart_err_frac; the N = 24 run (6 GHz) gives power_mw.
Each deck loads div with its next stages (the TDC's input buffer and the counter's clock buffer).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import kitcells  # noqa: E402
import measure  # noqa: E402
import spicelib  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
# the DCO's highest code at each corner (architecture, "Divider"), with margin: the count clock
F_TOP = {"tt": 9.5e9, "ss": 6.5e9, "ff": 12.0e9}
COUNT_N = (24, 16, 12)
RESTART_N = (12, 15, 16, 24)
KIT = ["BUFx2_ASAP7_75t_L", "INVx2_ASAP7_75t_L"]


# ---------------------------------------------------------------------------------------------
# Measurement: div edge times -> counts, restart error, worst value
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


def restart_error(ref_rises, restart_fall, div_rises):
    """(error, ref1): the first div rising edge after the release against the reference edge it meets.

    The release is taken at ref0, the first reference rising edge after restart falls; the first div
    edge must meet ref1, the next reference rising edge (one reference period later). Positive when
    div is late. Raises ValueError when ref0, ref1 or a div edge after ref0 is missing.
    """
    ref = np.asarray(ref_rises, dtype=float)
    after = ref[ref > restart_fall]
    if len(after) < 2:
        raise ValueError("restart_error: need two reference rising edges after the release")
    ref0, ref1 = after[0], after[1]
    div = np.asarray(div_rises, dtype=float)
    div = div[div > ref0]
    if len(div) == 0:
        raise ValueError("restart_error: no div edge after the release")
    return float(div[0] - ref1), float(ref1)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)):
        raise ValueError("worst_signed: no values, or a value that is not finite")
    return max(v, key=abs)


def delay_after(src_rises, dst_rises, max_s):
    """For each dst edge, the time since the latest src edge before it (s); all within max_s."""
    src = np.asarray(src_rises, dtype=float)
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


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def drivers(ck_hz, ck_delay, ref_pwl, restart_pwl, p_pwl):
    """Bench sources, each through 100 ohm with 15 to 20 ps edges: ck, ref and restart into kit cells;
    p (static while the divider counts) straight from its source impedance."""
    lines = [
        f".include {spicelib.workdir() / 'kit.sp'}",
        "Vsup vdd 0 PWL(0 0 50p {vdd})",          # bench cells' supply
        "Vdiv vddd 0 PWL(0 0 50p {vdd})",         # the divider's own supply, for its power
        "Vss vss 0 0",
        f"Vck ckp 0 PULSE({{vdd}} 0 {ck_delay:.4e} 15p 15p {0.5 / ck_hz - 15e-12:.4e} {1 / ck_hz:.6e})",
        "Rck ckp ckr {100*res_scale}",
        "Xck vss vdd ckr ck INVx2_ASAP7_75t_L",  # the DCO tap stands here: a vdd-swing inverter
        f"Vref refp 0 PWL({ref_pwl})",
        "Rref refp refr {100*res_scale}",
        "Xref vss vdd refr ref BUFx2_ASAP7_75t_L",
        f"Vrs rsp 0 PWL({restart_pwl})",
        "Rrs rsp rsr {100*res_scale}",
        "Xrs vss vdd rsr restart BUFx2_ASAP7_75t_L",
    ]
    for bit in range(4, -1, -1):
        lines += [f"Vp{bit} pp{bit} 0 PWL({p_pwl[bit]})",
                  f"Rp{bit} pp{bit} p{bit} {{100*res_scale}}"]
    lines += [
        "Xdut vddd vss ck ref restart p4 p3 p2 p1 p0 div divider",
        "Xtdc vss vdd div divt BUFx2_ASAP7_75t_L",   # next stages: the TDC's div input buffer
        "Xcnt vss vdd div divc INVx2_ASAP7_75t_L",   # and the frequency counter's clock buffer
        "Cw_divt divt vss {cw}",
        "Cw_divc divc vss {cw}",
    ]
    return "\n".join(lines)


def pwl(points):
    """PWL text from (time, level) pairs; level 1 = vdd, 0 = 0, edges of 20 ps."""
    out, last = [], None
    for t, level in points:
        v = "{vdd}" if level else "0"
        if last is None:
            out.append(f"0 {v}")
        elif level != last:
            out.append(f"{t:.4e} {'{vdd}' if last else '0'} {t + 20e-12:.4e} {v}")
        last = level
    return " ".join(out)


def bits(n, changes):
    """p4..p0 PWL texts for N = n at t = 0 then each (t, N) in changes."""
    return {b: pwl([(0, (n >> b) & 1)] + [(t, (m >> b) & 1) for t, m in changes]) for b in range(5)}


def tran(t_stop, t_max, probes, meas=""):
    return (f"\n.options method=trap klu\n.tran {t_max} {t_stop:.4e} uic\n{meas}\n"
            ".control\nrun\n"
            f"wrdata {{file}} {' '.join(probes)}\n"
            ".endc\n")


def run_deck(name, body, probes, required=()):
    folder = spicelib.workdir()
    out = folder / f"{name}.dat"
    if out.exists():
        out.unlink()
    values = spicelib.run(name, body.replace("{file}", str(out)), required=required)
    try:
        data = measure.read_wrdata(out, probes)
    except ValueError as err:
        raise spicelib.SimulationFailed(f"{name}: {err}") from None
    return values, data


def rises(data, name, vdd):
    return measure.edges(data["time"], data[name], vdd / 2, rising=True)


def falls(data, name, vdd):
    return measure.edges(data["time"], data[name], vdd / 2, rising=False)


def count_run(corner, vdd):
    """N = 24, 16, 12 at the top clock, one restart each: p is changed while the divider is held.

    Per segment: a reference edge takes restart = 1, p changes, restart falls, the next reference
    edge releases; the first div edge (N - 1 ck edges after the release is sampled) then one whole
    count of N. The reference here is a short pulse train (only its edges matter to the divider).
    """
    f_ck = F_TOP[corner]
    t_ck = 1 / f_ck
    ref, restart, segments = [(0, 0)], [(0, 1)], []
    t, p_changes = 0.2e-9, []
    for k, n in enumerate(COUNT_N):
        ref += [(t, 1), (t + 0.2e-9, 0), (t + 0.5e-9, 1), (t + 0.7e-9, 0)]
        if k:
            p_changes.append((t + 0.1e-9, n))
            restart.append((t - 0.3e-9, 1))
        restart.append((t + 0.25e-9, 0))
        end = t + 0.5e-9 + (2 * n + 2) * t_ck
        segments.append((n, t + 0.5e-9, end))
        t = end + 0.4e-9
    t_stop = segments[-1][2]
    probes = ["v(ck)", "v(div)"]
    body = (drivers(f_ck, 0.1e-9, pwl(ref), pwl(restart), bits(COUNT_N[0], p_changes))
            + tran(t_stop, "4p", probes))
    _, data = run_deck("div_count", body, probes)
    ck = rises(data, "v(ck)", vdd)
    t_meas = float(np.mean(np.diff(ck)))
    div = rises(data, "v(div)", vdd)
    ok = True
    for n, a, b in segments:
        got = counts(div, t_meas, a, b)
        if len(got) != 1:
            raise spicelib.SimulationFailed(f"div_count: N = {n}: {len(got) + 1} div edges, expected 2")
        ok = ok and got[0] == n
    div = div[div > segments[0][1]]           # edges after the first release (none at power-up)
    d = delay_after(ck, div, t_ck)
    fall = falls(data, "v(div)", vdd)
    widths = [fall[fall > r][0] - r for r in div if np.any(fall > r)]
    return ok, f_ck, float(np.median(d)), float(np.median(widths))


def restart_run(n, vdd):
    """Release at a reference rising edge with ck at N x f_ref; error of the first div edge."""
    f_ck = n * F_REF
    ref0 = 0.8e-9
    ref = pwl([(0, 0), (0.2e-9, 1), (0.5e-9, 0), (ref0, 1), (ref0 + T_REF / 2, 0), (ref0 + T_REF, 1)])
    restart = pwl([(0, 1), (0.52e-9, 0)])      # restart falls with ckr, as the logic drives it
    t_stop = ref0 + T_REF + 0.3e-9
    probes = ["v(ref)", "v(restart)", "v(div)"]
    meas = (f".meas tran idd avg i(Vdiv) from={ref0 + 1e-9:.4e} to={ref0 + T_REF - 0.2e-9:.4e}")
    # ck phase: the reference edge at ref0 falls mid-way between two ck edges of the source
    body = drivers(f_ck, 0.5 / f_ck, ref, restart, bits(n, [])) + tran(t_stop, "4p", probes, meas)
    values, data = run_deck(f"div_restart_{n}", body, probes, required=["idd"])
    err, _ = restart_error(rises(data, "v(ref)", vdd), falls(data, "v(restart)", vdd)[0],
                           rises(data, "v(div)", vdd))
    return err, 1 / f_ck, -values["idd"] * vdd


def main():
    corner = spicelib.corner()
    vdd = spicelib.param("vdd")
    if corner not in F_TOP:
        raise spicelib.SimulationFailed(f"no top clock frequency for corner {corner}")
    kitcells.write(KIT, spicelib.workdir() / "kit.sp", spicelib.env("SIGNOFF_NETLIST"))
    ok, f_ck, delay, width = count_run(corner, vdd)
    errs, fracs, power = [], [], None
    for n in RESTART_N:
        err, t_ck, p = restart_run(n, vdd)
        errs.append(err)
        fracs.append(err / t_ck)
        if n == 24:
            power = p
    spicelib.figure("div_count_ok", 1 if ok else 0)
    spicelib.figure("div_fmax_ghz", f_ck / 1e9 if ok else 0)
    spicelib.figure("restart_err_ps", worst_signed(errs) * 1e12)
    spicelib.figure("restart_err_frac", worst_signed(fracs))
    spicelib.figure("div_delay_ps", delay * 1e12)
    spicelib.figure("div_width_ps", width * 1e12)
    spicelib.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError) as err:
        print(f"divider bench: {err}", file=sys.stderr)
        sys.exit(1)
