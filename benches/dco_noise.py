"""DCO noise bench: the free-running phase noise of the DCO at its 6 GHz preset code, estimated from
simulated impulse sensitivities and device noise (ngspice has no periodic noise analysis).

    /usr/bin/python3 benches/dco_noise.py N M F_GHZ   (a signoff command bench's environment; the
                                                        model bench calls measure() with the DCO
                                                        bench's preset_n, preset_fine, f_preset_ghz)

Runs (decks and logs in $SIGNOFF_DIR), each cell the DCO with bias block, header, kit drivers and
tap loads (benches/dco_noise_cell.sp):
  dco_isf    one transient of four copies of the cell at the preset code, started as the closed-loop
             deck starts its DCO: a quiet copy and one kicked copy for each ring node a, b, c.
             KICKS short current pulses of Q_KICK into the node, one every (1 + 1/KICKS) periods, so
             that their phases step through the cycle. Each kick's phase shift (the kicked copy's
             edges against the quiet copy's, on the same time grid) over its charge is
             Gamma(phase) / q_max, in rad/C (Hajimiri and Lee's impulse sensitivity function).
  dco_noise  the cell with a, b and c held by voltage sources at BIAS_POINTS states of the quiet
             copy's last cycle, over its first third (the ring frozen there; bias, header and
             stack nodes find their own operating point), and .noise at F_NOISE of the sum of the
             three held currents (a current-controlled source, 1 V an ampere). Every device's and
             resistor's density and its flicker part go into dco_noise.txt. A stage's device
             drives one phase only, so the bench gives its noise to that phase (ring_node); the
             rest (bias core, header, enable logic, taps, drivers) is the supply part. The white
             part is the density less its flicker part (channel thermal, gate and access
             resistances, gate-current shot noise). A state a third of a cycle on is the same
             state with the phases renamed (rotate), so each phase gets 3 x BIAS_POINTS phases.

The sum (isf_phase_noise): with Gamma_x(phi) / q_max from dco_isf (a trigonometric series to the
third harmonic through the kicks) and the current noise S_x(phi) into node x from dco_noise
(linear between the phases), white noise gives
    L(f) = sum_x mean_phi[(Gamma_x / q_max)^2 S_x,white(phi)] / (2 (2 pi f)^2)
(the cyclostationary noise weighted by the sensitivity at its phase), and flicker, each group g of
one polarity at node x a single source modulated along the cycle, through the dc of its
effective sensitivity (Gamma's dc c0 where the noise does not vary):
    L(f) = sum_x,g (mean_phi[Gamma_x / q_max sqrt(K_x,g(phi))])^2 / f / (2 (2 pi f)^2),
K the flicker density times f. The kit's model cards (models/ngspice/7nm_TT.pm, _SS, _FF) leave
their noise section empty, so the BSIM-CMG 111.0.0 defaults of the OSDI model hold for NMOS and PMOS
alike: flicker NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EM 4.1e7 V/m, EF 1 (so K = S f), LINTNOI 0;
thermal TNOIMOD 0 (charge-based), NTNOI 1. The supply part enters both sums with the
mean of the three nodes' Gamma / q_max (it reaches the three phases alike). Noise at the three
nodes, the two groups and the supply part is taken as uncorrelated. The free-running figures the model takes: dco_pn_dbc_1mhz, the white part at
1 MHz, and dco_flicker_corner_hz, where the flicker part equals the white part.

Figures (stdout, "name = value"): pn_white_1mhz_dbc, flicker_corner_hz, pn_1mhz_dbc (both parts),
gamma_rms_per_fc and gamma_dc_per_fc (the three nodes' rms of Gamma / q_max and of its dc, rad/fC),
gamma_max_per_fc_a (b, c), q_kick_fc, f_isf_ghz (the quiet copy), s_white_a2hz (mean white density
into a phase at its states), white_other_share and flicker_other_share (the supply part's shares),
sec_isf, sec_noise (ngspice CPU seconds).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import kitcells  # noqa: E402
import spicelib  # noqa: E402
from measure import edges, read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
CELL = HERE / "dco_noise_cell.sp"
NODES = ("a", "b", "c")
KICKS = 8               # kicks a node, phases k / KICKS of the cycle: 24 in one transient
Q_KICK = 1.0e-15        # C: 1 to 2 % of q_max (a phase's swing times its capacitance, 50 to 100 fC
#                         from the ring's supply current); 2 fC gives the same Gamma within 1 %
KICK_RISE_PS = 1.0      # the pulse's edges and top: 4 ps in all, short against an edge (about 25 ps)
KICK_TOP_PS = 2.0
KICK_START_NS = 0.35    # the ring runs from the operating point's kick: its period is steady from 0.3 ns
MAX_STEP_PS = 3.0       # the DCO bench's: against 2 ps (tt) the white part moved 0.02 dB, the corner 0.5 %
BIAS_POINTS = 3         # ring states frozen for .noise, over a third of the cycle: each gives all three
#                         stages, and the three stages are alike (doc/failures/dco-noise-held-op.md)
F_NOISE = 1.0e6         # Hz: the frequency of the .noise run (flicker and white both read there)
EF = 1.0                # the kit's flicker exponent (BSIM-CMG default; the model cards set none)


def levels_line(n, m):
    """The shared control sources: the drivers' inputs, the inverse of the code's levels."""
    lv = dco.code_levels(n, m, 0)
    vdd = spicelib.param("vdd")
    return [f"Vs_{c} s_{c} 0 {(1 - lv[c]) * vdd:.4f}" for c in dco.CONTROLS]


def cell_line(name):
    return f"X{name} vdd vddl " + " ".join(f"s_{c}" for c in dco.CONTROLS) + " dco_noise_cell"


def kick_times(f_ghz, kicks=KICKS, start_ns=KICK_START_NS):
    """Start times (ns) of the kicks: one every (1 + 1/kicks) estimated periods."""
    t = 1.0 / f_ghz
    return [start_ns + k * t * (1 + 1.0 / kicks) for k in range(kicks)]


def kick_source(name, node, times_ns, q):
    """A current source putting charge q into `node` in a trapezoid at each time (ns)."""
    r, top = KICK_RISE_PS * 1e-3, KICK_TOP_PS * 1e-3
    amp = q / ((top + r) * 1e-9)
    pts = ["0 0"]
    for t in times_ns:
        pts.append(f"{t:.5f}n 0 {t + r:.5f}n {amp:.6g} {t + r + top:.5f}n {amp:.6g} {t + 2 * r + top:.5f}n 0")
    return f"{name} 0 {node} PWL({' '.join(pts)})"


def isf_deck(n, m, f_ghz, q=Q_KICK, kicks=KICKS, name="dco_isf"):
    """The body of run dco_isf (its waveforms into NAME.dat), the kick times (ns) and the stop time (ns)."""
    kit = kitcells.write_cdl(dco.KIT, spicelib.workdir() / "dco_kit.sp")
    times = kick_times(f_ghz, kicks)
    tstop = times[-1] + 2.0 / f_ghz
    # rshunt 1 Gohm, as bench dco's decks (their operating point with the tristate fine units)
    lines = [".options method=trap klu rshunt=1e9",
             f".include {kit}", f".include {CELL}",
             "Vdd  vdd  0 {vdd}", "Vddl vddl 0 {vdd}", *levels_line(n, m),
             cell_line("q"), *[cell_line("k" + x) for x in NODES],
             *[f".ic v(x{c}.xdco.a)=0" for c in ("q", "ka", "kb", "kc")],
             *[kick_source(f"Ik{x}", f"xk{x}.xdco.{x}", times, q) for x in NODES],
             ".control", f"tran 0.1p {tstop:.4f}n 0 {MAX_STEP_PS}p", "set wr_singlescale",
             f"wrdata {name}.dat xq.vdd_dco " + " ".join(f"x{c}.xdco.{x}" for c in ("q", "ka", "kb", "kc") for x in NODES),
             "echo sim_done = 1", ".endc"]
    return "\n".join(lines), times, tstop


def wave_names():
    return ["vd"] + [f"{c}_{x}" for c in ("q", "ka", "kb", "kc") for x in NODES]


def all_edges(t, wave, copy, level):
    """Every mid-level crossing of the copy's three phases, sorted: (times, rising flags)."""
    parts = [(edges(t, wave[f"{copy}_{x}"], level, rising=r), r) for x in NODES for r in (True, False)]
    times = np.concatenate([e for e, _ in parts])
    rising = np.concatenate([np.full(len(e), r) for e, r in parts])
    order = np.argsort(times)
    return times[order], rising[order]


def kick_response(t, wave, times_ns, f_ghz, level):
    """From the transient: {node: (phases (rad), phase shifts (rad))} of each kick, the quiet copy's
    period (s), and the quiet copy's a rising edges.

    A kick's phase is its charge's centre after the quiet copy's last rising edge of a, times
    2 pi / T. Its shift: the lead of the kicked copy's edges over the quiet copy's in the window
    from half a period after the kick to the next kick (or two periods), less the same before the
    kick; times 2 pi / T. The lead is the mean of the rising edges' mean and the falling edges'
    mean: a kick also moves the duty cycle, which settles more slowly than the phase and moves
    the two kinds of edge apart."""
    quiet, up = all_edges(t, wave, "q", level)
    rise_a = edges(t, wave["q_a"], level, rising=True)
    # the quiet copy's edges up to a quarter period before the end: the kicked copies' own edges
    # there lie within the record whichever way they moved
    keep = quiet < t[-1] - 0.25 / (f_ghz * 1e9)
    quiet, up = quiet[keep], up[keep]
    late = rise_a[rise_a > times_ns[0] * 1e-9 - 3e-9 / f_ghz]
    if len(late) < 4:
        raise ValueError("dco_isf: the quiet ring did not run")
    period = float(np.mean(np.diff(rise_a[(rise_a > 0.3e-9)])))
    if abs(period * f_ghz * 1e9 - 1) > 0.05:
        raise ValueError(f"dco_isf: the quiet ring runs at {1e-9 / period:.3f} GHz, not near {f_ghz:.3f}")
    centre = (KICK_RISE_PS + KICK_TOP_PS / 2) * 1e-12
    out = {}
    for x in NODES:
        kicked, up_k = all_edges(t, wave, f"k{x}", level)
        if len(kicked) < len(quiet) or np.any(up_k[:len(quiet)] != up):
            raise ValueError(f"dco_isf: the copy kicked at {x} made {len(kicked)} edges, the quiet one {len(quiet)}")
        lead = quiet - kicked[:len(quiet)]
        if np.any(np.abs(lead) > period / 8):
            raise ValueError(f"dco_isf: the copy kicked at {x} moved by more than an eighth of a period")
        before = 0.0
        phases, shifts = [], []
        bounds = [tk * 1e-9 for tk in times_ns] + [times_ns[-1] * 1e-9 + 2 * period]
        for k, tk in enumerate(times_ns):
            t0 = tk * 1e-9
            sel = (quiet > t0 + period / 2) & (quiet < bounds[k + 1] - 1e-12)
            if np.count_nonzero(sel & up) < 1 or np.count_nonzero(sel & ~up) < 1:
                raise ValueError(f"dco_isf: no rising or no falling edge after kick {k} at {x}")
            after = float(np.mean(lead[sel & up]) + np.mean(lead[sel & ~up])) / 2
            prev = rise_a[rise_a <= t0 + centre]
            phases.append(2 * math.pi * ((t0 + centre - prev[-1]) / period % 1.0))
            shifts.append(2 * math.pi * (after - before) / period)
            before = after
        out[x] = (np.array(phases), np.array(shifts))
    return out, period, rise_a


def isf_run(n, m, f_ghz, q=Q_KICK, name="dco_isf"):
    """Run dco_isf: ({node: (phases, Gamma / q_max in rad/C)}, period, waveforms, level, CPU s)."""
    body, times, tstop = isf_deck(n, m, f_ghz, q, name=name)
    _, cpu = spicelib.run_timed(name, body, minutes=15, required=["sim_done"])
    wave = read_wrdata(spicelib.workdir() / f"{name}.dat", wave_names(), single_scale=True)
    if wave["time"][-1] < tstop * 1e-9 - 1e-12:
        raise ValueError(f"{name}: the transient stopped at {wave['time'][-1] * 1e9:.3f} ns")
    level = float(np.mean(wave["vd"])) / 2
    resp, period, rise_a = kick_response(wave["time"], wave, times, f_ghz, level)
    isf = {x: (ph, sh / q) for x, (ph, sh) in resp.items()}
    return isf, period, wave, rise_a, cpu


# ---------------------------------------------------------------- the frozen ring's device noise

def _subcircuits(texts):
    """{name: [lines]} of every .subckt in the texts (comments dropped, then continuation lines
    joined, as ngspice reads them; lower case)."""
    out, cur = {}, None
    for text in texts:
        joined = []
        for line in (whole.split("$")[0] for whole in text.splitlines()):
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                cur = words[1].lower()
                out[cur] = []
            elif key.startswith(".ends"):
                cur = None
            elif cur is not None:
                out[cur].append([w.lower() for w in words])
    return out


def devices(subckts, top, prefix):
    """[(flattened instance, model)] of every OSDI device (name N...) and resistor under subcircuit
    `top`, as ngspice names them: a device Npc1 in xu0_0 in xdco in PREFIX is
    n.PREFIX.xdco.xu0_0.npc1, a resistor Rb in xbias r.PREFIX.xbias.rb (model "res")."""
    if top not in subckts:
        raise ValueError(f"devices: no subcircuit {top}")
    found = []
    for words in subckts[top]:
        name = words[0]
        if name.startswith("n"):
            model = next((w for w in words[1:] if w in ("nmos_lvt", "pmos_lvt")), None)
            if model is None:
                raise ValueError(f"devices: {top}.{name} has no kit model")
            found.append((f"n.{prefix}.{name}", model))
        elif name.startswith("r"):
            found.append((f"r.{prefix}.{name}", "res"))
        elif name.startswith("x"):
            sub = next(w for w in reversed(words[1:]) if "=" not in w)
            found += devices(subckts, sub, f"{prefix}.{name}")
    return found


_STAGE = {"a": "b", "b": "c", "c": "a"}   # a stage's input phase -> the phase it drives


def ring_node(path):
    """The ring phase that a DCO device's channel noise flows into, or None (taps, dummies,
    enable logic, bias, drivers: no channel into a phase). path: xdco's part of the name."""
    parts = path.split(".")
    dev = parts[-1]
    if len(parts) == 3 and re.fullmatch(r"xu\d_\d", parts[1]):
        m = re.fullmatch(r"n[pn](?:e([123])|([abc])[12])", dev)
        if m:
            return _STAGE["abc"[int(m[1]) - 1]] if m[1] else _STAGE[m[2]]
        return None
    if len(parts) == 2:
        m = re.fullmatch(r"n[pn]b[edo]([123])", dev)
        return _STAGE["abc"[int(m[1]) - 1]] if m else None
    if len(parts) == 3:
        m = re.fullmatch(r"xf(?:\d|d)([abc]?)", parts[1])
        if m:
            return _STAGE[m[1] or "a"]
    return None


def bias_states(t, wave, rise_a, period, points=BIAS_POINTS, span=1 / 3):
    """[(phase, v_a, v_b, v_c)] of the quiet copy at `points` phases spread over `span` of its last
    whole cycle (phase 0 at the rising mid-level crossing of a)."""
    start = rise_a[rise_a < t[-1] - 1.05 * period]
    if len(start) == 0:
        raise ValueError("bias_states: no whole cycle of the quiet copy")
    t0 = start[-1]
    out = []
    for k in range(points):
        ph = 2 * math.pi * span * k / points
        tk = t0 + period * span * k / points
        out.append((ph, *(float(np.interp(tk, t, wave[f"q_{x}"])) for x in NODES)))
    return out


def noise_deck(n, m, states, subckts, name="dco_noise"):
    """The body of run dco_noise: for each state, a, b and c held, .noise of the sum of the three
    held currents (each device's channel noise reaches one of them), every DCO device's total and
    flicker density printed into NAME.txt (the log mixes ngspice's notes into printed lines)."""
    kit = spicelib.workdir() / "dco_kit.sp"
    devs = devices(subckts, "dco_noise_cell", "xn")
    names = [d for d, _ in devs]
    # rshunt 1 Gohm: with 1 Tohm the held ring's operating point failed at tt with the tristate
    # fine units; at ss, where both ran, the densities summed over every device agree within 3e-5
    lines = [".options rshunt=1e9      $ the operating point of the held ring: see dco-op-source-stepping",
             f".include {kit}", f".include {CELL}",
             "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", *levels_line(n, m), cell_line("n"),
             *[f"Vh{x} xn.xdco.{x} 0 {states[0][1 + i]:.5f}" for i, x in enumerate(NODES)],
             "Hsum osum 0 poly(3) Vha Vhb Vhc 0 1 1 1   $ 1 V a A of the three held currents",
             "Vin nin 0 0 ac 1                          $ the analysis' nominal input, unconnected",
             "Rin nin 0 1k", ".control"]
    for k, (_, va, vb, vc) in enumerate(states):
        lines += [f"alter vha dc = {va:.5f}", f"alter vhb dc = {vb:.5f}", f"alter vhc dc = {vc:.5f}",
                  f"noise v(osum) vin lin 1 {F_NOISE:g} {F_NOISE:g} 1", f"echo point = {k} >> {name}.txt",
                  f"print onoise_spectrum >> {name}.txt"]
        for i in range(0, len(names), 40):
            group = names[i:i + 40]
            lines.append("print " + " ".join(f"onoise_{d} onoise_{d}_1overf" for d in group) + f" >> {name}.txt")
        lines.append("destroy all")
    lines += ["echo sim_done = 1", ".endc"]
    return "\n".join(lines), devs


_VALUE = re.compile(r"^\s*(onoise_\S+)\s*=\s*(\S+)\s*$")


def read_noise_log(text, points):
    """[{vector: value}] for each point of a dco_noise log; raises when a point or a value is
    missing or not a number."""
    blocks = re.split(r"^point = (\d+)\s*$", text, flags=re.M)
    if len(blocks) != 2 * points + 1:
        raise ValueError(f"dco_noise: {(len(blocks) - 1) // 2} points in the log, {points} expected")
    out = []
    for k in range(points):
        if int(blocks[1 + 2 * k]) != k:
            raise ValueError("dco_noise: the points are out of order")
        values = {}
        for line in blocks[2 + 2 * k].splitlines():
            m = _VALUE.match(line)
            if m:
                try:
                    values[m[1]] = float(m[2])
                except ValueError:
                    raise ValueError(f"dco_noise: {m[1]} is not a number: {m[2]!r}") from None
        if "onoise_spectrum" not in values:
            raise ValueError(f"dco_noise: point {k} has no total")
        out.append(values)
    return out


def node_noise(values, devs):
    """One point's densities (A^2/Hz at F_NOISE) from the log's values: {node: (white, flicker of
    the PMOS, flicker of the NMOS)} for the ring's stages, and (white, flicker) of every other
    device (bias core, header, enable logic, taps, drivers), whose noise reaches the three held
    phases through vdd_dco and the enables together."""
    total = values["onoise_spectrum"] ** 2
    out = {x: [0.0, 0.0, 0.0] for x in NODES}
    other = [0.0, 0.0]
    listed = 0.0
    for d, model in devs:
        key = f"onoise_{d}"
        if key not in values or key + "_1overf" not in values:
            raise ValueError(f"dco_noise: {d} missing from the output")
        s, fl = values[key] ** 2, values[key + "_1overf"] ** 2
        listed += s
        node = ring_node(d[len("n.xn."):]) if d.startswith("n.xn.xdco.") else None
        if node is None:
            other[0] += s - fl
            other[1] += fl
        else:
            out[node][0] += s - fl
            out[node][1 if model == "pmos_lvt" else 2] += fl
    if abs(listed / total - 1) > 0.01:
        raise ValueError(f"dco_noise: the devices' parts sum to {listed / total:.3f} of the total")
    return {x: tuple(v) for x, v in out.items()}, tuple(other)


def noise_run(n, m, states, name="dco_noise"):
    """Run dco_noise: ([{node: (white, flicker P, flicker N)} per state], [(white, flicker) of the
    other devices per state], CPU s)."""
    netlist = Path(spicelib.env("SIGNOFF_NETLIST")).read_text()
    kit = (spicelib.workdir() / "dco_kit.sp").read_text()
    subckts = _subcircuits([netlist, kit, CELL.read_text()])
    out = spicelib.workdir() / f"{name}.txt"
    out.unlink(missing_ok=True)
    body, devs = noise_deck(n, m, states, subckts, name)
    _, cpu = spicelib.run_timed(name, body, minutes=10, required=["sim_done"])
    if not out.is_file():
        raise ValueError(f"{name}: ngspice wrote no {out.name}")
    per, other = [], []
    for values in read_noise_log(out.read_text(), len(states)):
        nodes, rest = node_noise(values, devs)
        per.append(nodes)
        other.append(rest)
    return per, other, cpu


# ---------------------------------------------------------------- the sum

def rotate(phases, noise, other, span=1 / 3):
    """The densities of each stage over the whole cycle from states over its first third: the ring's
    state a third of a cycle on is the same state with the phases renamed, so the stage driving
    node i at phase theta + j T/3 sees what the stage driving node i + j saw at theta.
    Returns ({node: (phases, [(white, flicker P, flicker N)])}, (phases, [(white, flicker)]))."""
    if abs(span * len(NODES) - 1) > 1e-9:
        raise ValueError("rotate: the states must span a third of the cycle")
    by_node = {}
    for i, x in enumerate(NODES):
        ph, vals = [], []
        for j in range(len(NODES)):
            for theta, pt in zip(phases, noise):
                ph.append(theta + 2 * math.pi * j / len(NODES))
                vals.append(pt[NODES[(i + j) % len(NODES)]])
        by_node[x] = (ph, vals)
    oph = [theta + 2 * math.pi * j / len(NODES) for j in range(len(NODES)) for theta in phases]
    return by_node, (oph, [o for _ in range(len(NODES)) for o in other])


def fourier_fit(phases, values, harmonics=3):
    """Coefficients (dc, cos 1, sin 1, ...) of the least-squares trigonometric series through the
    points; raises with fewer points than coefficients."""
    ph, v = np.asarray(phases, float), np.asarray(values, float)
    if len(ph) < 2 * harmonics + 1 or ph.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("fourier_fit: too few or bad points")
    cols = [np.ones_like(ph)] + [f(k * ph) for k in range(1, harmonics + 1) for f in (np.cos, np.sin)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), v, rcond=None)
    return coef


def fourier_eval(coef, phases):
    ph = np.asarray(phases, float)
    out = np.full_like(ph, coef[0])
    for k in range(1, (len(coef) - 1) // 2 + 1):
        out += coef[2 * k - 1] * np.cos(k * ph) + coef[2 * k] * np.sin(k * ph)
    return out


def periodic_interp(phases, values, grid):
    """Linear interpolation over the cycle (phases in 0 .. 2 pi, wrapping)."""
    ph = np.asarray(phases, float) % (2 * math.pi)
    order = np.argsort(ph)
    return np.interp(grid, ph[order], np.asarray(values, float)[order], period=2 * math.pi)


def isf_phase_noise(isf, noise, other, ef=EF, grid_points=720):
    """The free-running phase noise from the sensitivities and the densities at F_NOISE.

    isf: {node: (phases, Gamma / q_max (rad/C))}; noise: {node: (phases, [(white, flicker P,
    flicker N)])} (A^2/Hz at F_NOISE); other: (phases, [(white, flicker)]) of the devices outside
    the stages, weighted by the mean of the three nodes' sensitivities (their noise reaches all
    three phases alike). Returns {white: L_white(f) f^2, flicker: L_flicker(f) f^(2 + ef),
    corner_hz, and the parts: white_<node>, white_other, flicker_<node>_p, flicker_<node>_n,
    flicker_other}."""
    grid = np.linspace(0, 2 * math.pi, grid_points, endpoint=False)
    gam = {x: fourier_eval(fourier_fit(*isf[x]), grid) for x in NODES}
    gam_other = sum(gam.values()) / len(NODES)
    scale = F_NOISE ** ef        # K = S(F_NOISE) F_NOISE^ef
    to_l = 1 / (2 * (2 * math.pi) ** 2)
    parts = {}
    for x in NODES:
        ph, vals = noise[x]
        if len(ph) != len(vals) or len(ph) < 3:
            raise ValueError(f"isf_phase_noise: too few densities at {x}")
        w = periodic_interp(ph, [v[0] for v in vals], grid)
        parts[f"white_{x}"] = float(np.mean(gam[x] ** 2 * w)) * to_l
        for i, g in ((1, "p"), (2, "n")):
            k = periodic_interp(ph, [v[i] * scale for v in vals], grid)
            parts[f"flicker_{x}_{g}"] = float(np.mean(gam[x] * np.sqrt(np.maximum(k, 0)))) ** 2 * to_l
    ph, vals = other
    w = periodic_interp(ph, [v[0] for v in vals], grid)
    parts["white_other"] = float(np.mean(gam_other ** 2 * w)) * to_l
    k = periodic_interp(ph, [v[1] * scale for v in vals], grid)
    parts["flicker_other"] = float(np.mean(gam_other * np.sqrt(np.maximum(k, 0)))) ** 2 * to_l
    white = sum(v for key, v in parts.items() if key.startswith("white"))
    flicker = sum(v for key, v in parts.items() if key.startswith("flicker"))
    if not white > 0:
        raise ValueError("isf_phase_noise: no white noise")
    return {"white": white, "flicker": flicker, "corner_hz": (flicker / white) ** (1 / ef), **parts}


def l_dbc(pn, f):
    """L(f) in dBc/Hz of isf_phase_noise's result, white and flicker."""
    return 10 * math.log10(pn["white"] / f ** 2 + pn["flicker"] / f ** (2 + EF))


# ---------------------------------------------------------------- the bench

def measure(n, m, f_ghz):
    """The DCO's noise figures at this corner and code (runs dco_isf, dco_noise) as a dict, and the
    data behind them ({isf, states, noise, other, pn})."""
    isf, period, wave, rise_a, cpu_isf = isf_run(n, m, f_ghz)
    states = bias_states(wave["time"], wave, rise_a, period)
    noise, other, cpu_noise = noise_run(n, m, states)
    by_node, other_all = rotate([s[0] for s in states], noise, other)
    pn = isf_phase_noise(isf, by_node, other_all)
    coefs = {x: fourier_fit(*isf[x]) for x in NODES}
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    fig = {"pn_white_1mhz_dbc": 10 * math.log10(pn["white"] / 1e12),
           "flicker_corner_hz": pn["corner_hz"],
           "pn_1mhz_dbc": l_dbc(pn, 1e6),
           "gamma_rms_per_fc": float(np.sqrt(np.mean([np.mean(fourier_eval(c, grid) ** 2) for c in coefs.values()]))) * 1e-15,
           "gamma_dc_per_fc": float(np.mean([c[0] for c in coefs.values()])) * 1e-15,
           **{f"gamma_max_per_fc_{x}": float(np.max(np.abs(isf[x][1]))) * 1e-15 for x in NODES},
           "q_kick_fc": Q_KICK * 1e15, "f_isf_ghz": 1e-9 / period,
           "s_white_a2hz": float(np.mean([pt[x][0] for pt in noise for x in NODES])),
           "white_other_share": pn["white_other"] / pn["white"],
           "flicker_other_share": pn["flicker_other"] / pn["flicker"] if pn["flicker"] > 0 else 0.0,
           "sec_isf": cpu_isf, "sec_noise": cpu_noise}
    return fig, {"isf": isf, "states": states, "noise": noise, "other": other, "pn": pn}


def main():
    try:
        n, m, f_ghz = int(sys.argv[1]), int(sys.argv[2]), float(sys.argv[3])
    except (IndexError, ValueError):
        print("usage: dco_noise.py N M F_GHZ (the DCO bench's preset_n, preset_fine, f_preset_ghz)", file=sys.stderr)
        return 2
    try:
        fig, _ = measure(n, m, f_ghz)
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as exc:
        print(f"dco noise bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        spicelib.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
