"""TDC bench (cell tdc): transfer, zero code, range, DNL, mismatch offset and power at one corner.

Runs (decks and logs in $SIGNOFF_DIR):
  tdc_transfer   the whole TDC, two reference cycles through kit buffers. Cycle 1 (div 400 ps late)
                 gives every sampler's input-crossing time and clock time, so every sampler's
                 threshold delay (the transfer's transitions); the q read in cycle 1 and in cycle 2
                 (zero delay) must agree with those thresholds, sampler by sampler. Also power and
                 how long q holds after ckr rises.
  tdc_aperture_* two samplers (even and odd) on a real leaf with real tap edges: the sampling
                 instant relative to the clock's mid-swing (aperture), swept coarse then fine.
  tdc_slice_*    the mismatch loop: the TDC flattened, samplers 29..34 and the line up to tap 35
                 kept (with the replica, both trees, latches, buffers and ckr), every other device
                 replaced by its gate load; each device has its own delvtrand (sigma 15 mV, numpy
                 seeds 1..K). Seed 0 is the slice without mismatch, held within half a code of the whole TDC.

Whole-TDC transients cost about 45 s per ns on one core (926 BSIM-CMG devices, 1 ps steps, tt), so
the transfer is read from the crossing times of one cycle rather than from hundreds of swept
cycles. run_transfer() + transfer() (figures, power included), aperture_ps() and
mismatch_3sigma_ps() are importable; the pure measurement functions are tested in
tests/test_tdc_transfer.py.
"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402

NTAP = 64
ZERO = 32
SIGMA_VT = 0.015          # specification, "The IP": 15 mV threshold sigma on every device
MM_SAMPLES = 20           # K: a mismatch slice takes 5 to 7 s at tt, run beside the whole-TDC run (2 min)
MM_KEEP = (29, 34)        # samplers kept in the slice: the transfer's transitions around the zero
D_PIN_F = 0.59e-15        # DFFHQNx1_ASAP7_75t_L D pin (kit Liberty, TT): the load of each q
CLK_PIN_F = 0.49e-15      # DFFHQNx1_ASAP7_75t_L CLK pin: ckr drives four of them
F_REF = 250e6
KIT_CDL = "asap7/netlist/asap7sc7p5t_28_L.cdl"
QS = " ".join(f"q{k}" for k in range(NTAP - 1, -1, -1))


class BadInput(ValueError):
    """A measurement got input it cannot use (missing, garbled, out of order)."""


# ---------------------------------------------------------------- measurement (tested)

def _finite(values, what):
    values = [float(v) for v in values]
    if not values or any(not math.isfinite(v) for v in values):
        raise BadInput(f"{what}: missing or not finite")
    return values


def thresholds(t_ref, t_div, t_x, t_c, aperture):
    """Threshold delay d*_k (s) of each sampler: the div - ref delay at which sampler k flips.

    t_ref, t_div: port crossing times of the ref and div edges of one cycle; t_x[k]: time the two
    inputs of sampler k cross; t_c[k]: its clock's mid-swing; aperture: sampling instant after
    the clock's mid-swing (one for all, or one for each sampler). Sampler k reads 1 when
    (div - ref) > d*_k.
    """
    t_x, t_c = _finite(t_x, "crossing times"), _finite(t_c, "clock times")
    if len(t_x) != len(t_c):
        raise BadInput("crossing and clock times differ in number")
    aperture = _finite(aperture if isinstance(aperture, (list, tuple)) else [aperture] * len(t_x), "apertures")
    if len(aperture) != len(t_x):
        raise BadInput("one aperture for each sampler, or one for all")
    t_ref, t_div = _finite([t_ref, t_div], "edge times")
    return [(x - t_ref) - (c - t_div) - a for x, c, a in zip(t_x, t_c, aperture)]


def zero_code(th, first=0):
    """Code at zero delay, as a fraction: the transfer through its transition mid-points.

    th[i] is the threshold of sampler first+i; the code steps from k to k+1 at th_k, so the
    transfer passes (th_k, k + 0.5). Thresholds must rise with k and bracket zero.
    """
    th = _finite(th, "thresholds")
    if len(th) < 2 or any(b <= a for a, b in zip(th, th[1:])):
        raise BadInput("thresholds do not rise with the sampler index")
    if not th[0] <= 0.0 <= th[-1]:
        raise BadInput("zero delay lies outside the thresholds given")
    for i in range(len(th) - 1):
        if th[i] <= 0.0 <= th[i + 1]:
            return first + i + 0.5 + (0.0 - th[i]) / (th[i + 1] - th[i])
    raise BadInput("zero delay not bracketed")


def transfer_figures(th):
    """Step, zero code, offset, range and DNL from the 64 thresholds (s); times returned in ps."""
    th = _finite(th, "thresholds")
    if len(th) != NTAP:
        raise BadInput(f"{len(th)} thresholds, not {NTAP}")
    span = th[-1] - th[0]
    step = span / (NTAP - 1)
    z = zero_code(th)
    widths = [(b - a) / step for a, b in zip(th, th[1:])]
    return {"step_ps": step * 1e12, "zero_code": z, "offset_ps": (z - ZERO) * step * 1e12,
            "range_ps": span * 1e12, "dnl_max": max(abs(w - 1.0) for w in widths)}


def code_errors(th, delay, q, guard=0.3e-12):
    """Samplers whose read bit disagrees with their threshold at this cycle's delay.

    q[k] must be 1 when delay > th[k]; samplers within guard of their threshold are not judged.
    """
    th, q = _finite(th, "thresholds"), _finite(q, "bits")
    if len(th) != len(q):
        raise BadInput("thresholds and bits differ in number")
    if any(b not in (0.0, 1.0) for b in q):
        raise BadInput("bits must be 0 or 1")
    return [k for k, (t, b) in enumerate(zip(th, q)) if abs(delay - t) > guard and (delay > t) != (b == 1.0)]


def aperture_from_sweep(slack, passed):
    """Sampling instant after the clock's mid-swing, from a sweep of one sampler.

    slack[i] = input crossing time - clock time of cycle i; passed[i] = its decision (1 when the
    crossing was seen before the sampling instant). Decisions must be 1 below one slack and 0
    above it; the aperture is the mid-point between the last 1 and the first 0.
    """
    slack, passed = _finite(slack, "slacks"), _finite(passed, "decisions")
    if len(slack) != len(passed) or len(slack) < 2:
        raise BadInput("slacks and decisions missing or of unequal number")
    pairs = sorted(zip(slack, passed))
    bits = [b for _, b in pairs]
    if any(b not in (0.0, 1.0) for b in bits):
        raise BadInput("decisions must be 0 or 1")
    flips = [i for i in range(len(bits) - 1) if bits[i] != bits[i + 1]]
    if len(flips) != 1 or bits[0] != 1.0:
        raise BadInput("decisions are not one step from 1 to 0 over the sweep")
    i = flips[0]
    return 0.5 * (pairs[i][0] + pairs[i + 1][0])


def three_sigma(values):
    """3 x the sample standard deviation (n - 1)."""
    values = _finite(values, "samples")
    if len(values) < 3:
        raise BadInput("fewer than 3 samples")
    mean = sum(values) / len(values)
    return 3.0 * math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


# ---------------------------------------------------------------- netlists

def kit_cells(names):
    """The kit's schematic netlists (CDL) of NAMES as ngspice subcircuits NAME_cdl, ports A VDD VSS Y.

    The CDL and not the extracted .sp: the .sp's milliohm resistors between femtofarad nodes
    cost four times the Newton iterations per time point in every deck that holds a kit cell.
    Kit M devices with a W become OSDI instances (names start with N) that take nfin alone.
    """
    text = (Path(spicelib.env("PDK_ROOT")) / KIT_CDL).read_text()
    out = []
    for name in names:
        m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
        if not m:
            raise spicelib.SimulationFailed(f"kit cell {name} not in the kit's CDL")
        body = re.sub(rf"(?i)^\.subckt\s+{re.escape(name)}", f".subckt {name}_cdl", m.group(0))
        body = re.sub(r"(?im)^M(\S+)", r"NM\1", body)
        out.append(re.sub(r"(?i)\s+w=\S+", "", body))
    return "\n".join(out) + "\n"


def parse_subckts(text):
    """{name: (ports, [element tokens])} of a SPICE text (continuations joined, comments dropped)."""
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t.lower() for t in tok[2:]], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(tok)
    return subs


def flatten(subs, top, nodes, path=""):
    """Devices and capacitors of subcircuit TOP, flat: [(kind, name, [nodes], rest)], kind N or C."""
    ports, elements = subs[top]
    amap = dict(zip(ports, nodes))
    out = []
    for tok in elements:
        kind = tok[0][0].upper()
        name = path + tok[0].lower()

        def node(n):
            n = n.lower()
            return amap.get(n, n if n == "0" else f"{path}{n}" if path else f"xdut.{n}")
        if kind == "X":
            out += flatten(subs, tok[-1].lower(), [node(n) for n in tok[1:-1]], name + ".")
        elif kind == "N":
            out.append(("N", name, [node(n) for n in tok[1:5]], tok[5:]))
        elif kind == "C":
            out.append(("C", name, [node(n) for n in tok[1:3]], tok[3:]))
        else:
            raise spicelib.SimulationFailed(f"flatten: element {tok[0]} of {top} not handled")
    return out


def slice_netlist(subs, keep=MM_KEEP):
    """The flat TDC with samplers outside KEEP and line stages past tap KEEP[1]+1 replaced by the
    gate load they put on the nets that remain."""
    lo, hi = keep
    ports = ["vdd", "0", "ref", "div"] + QS.split() + ["ckr"]
    flat = flatten(subs, "tdc", ports)

    def dropped(name):
        m = re.match(r"x(s|l)(\d+)\.", name)
        return bool(m) and ((m[1] == "s" and not lo <= int(m[2]) <= hi) or (m[1] == "l" and int(m[2]) > hi + 1))
    kept = [e for e in flat if not dropped(e[1])]
    live = {n for e in kept for n in e[2]}
    rails = {"vdd", "0"}
    lumps = {}
    for kind, name, nodes, rest in flat:
        if kind != "N" or not dropped(name):
            continue
        d, g, s, b = nodes
        if {d, s} & live - rails:
            raise spicelib.SimulationFailed(f"slice: dropped {name} has a channel on a kept net")
        if g in live:
            model = rest[0].lower()
            nfin = int(re.search(r"nfin=(\d+)", " ".join(rest)).group(1))
            # a device with a rail on its channel loads as a gate over that rail; a sampler input
            # (channel between internal nodes) loads as in precharge, channel at vdd - Vt (tdc_tapload)
            how = "rail" if {d, s} & rails else "input"
            lumps[(g, model, how)] = lumps.get((g, model, how), 0) + nfin
    for (g, model, how), nfin in sorted(lumps.items()):
        if how == "rail":
            rail = "0" if model.startswith("nmos") else "vdd"
            kept.append(("N", f"lump_{g}_{model}", [rail, g, rail, rail], [model, "l=20n", f"nfin={nfin}"]))
        else:
            x = f"lumpx_{g}"
            kept.append(("N", f"lumpi_{g}_{model}", [x, g, x, "0"], [model, "l=20n", f"nfin={nfin}"]))
            kept.append(("N", f"lumpf_{g}", ["vdd", "vdd", x, "0"], ["nmos_lvt", "l=20n", f"nfin={max(1, round(nfin / 4))}"]))
            kept.append(("C", f"lumpw_{g}", [x, "0"], ["{cw}"]))
    return kept


def flat_text(elements, dvt=None):
    """Deck lines of flat elements; dvt: one delvtrand (V) for each device, in order."""
    lines, i = [], 0
    for kind, name, nodes, rest in elements:
        label = kind + re.sub(r"\W", "_", name)
        extra = ""
        if kind == "N" and dvt is not None:
            extra = f" delvtrand={dvt[i]:.6f}"
        i += kind == "N"
        lines.append(f"{label} {' '.join(nodes)} {' '.join(rest)}{extra}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- decks

def _drivers(ref_edges, div_edges, edge=15e-12):
    """ref and div from PWL sources (15 ps edges) through 100 ohm into kit buffers on their own supply.
    ref_edges / div_edges: [(rise, fall)] source times in s."""
    def pwl(edges):
        pts = ["0 0"]
        for r, f in edges:
            pts += [f"{r:.4e} 0", f"{r + edge:.4e} {{vdd}}", f"{f:.4e} {{vdd}}", f"{f + edge:.4e} 0"]
        return "PWL(" + " ".join(pts) + ")"
    return f"""Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Vrs ref_s 0 {pwl(ref_edges)}
Rrs ref_s ref_i {{100*res_scale}}
Xbr ref_i vdrv 0 ref BUFx2_ASAP7_75t_L_cdl
Vds div_s 0 {pwl(div_edges)}
Rds div_s div_i {{100*res_scale}}
Xbd div_i vdrv 0 div BUFx2_ASAP7_75t_L_cdl
Cw_ref_i ref_i 0 {{cw}}
Cw_div_i div_i 0 {{cw}}
"""


def _loads(qs):
    """Next stage: a kit flip-flop D pin on each q, four CLK pins and 20 um of clock wire on ckr."""
    lines = [f"Cl_{q} {q} 0 {{{D_PIN_F:.3e}*cap_scale}}" for q in qs]
    lines.append(f"Cl_ckr ckr 0 {{{4 * CLK_PIN_F:.3e}*cap_scale+20*cwl}}")
    return "\n".join(lines) + "\n"


# rshunt: 1 Tohm from every node to ground (0.7 pA) gives the gate-load dummies' internal BSIM-CMG
# nodes (source, drain and bulk on one rail) a path; without it some mismatch seeds find no
# operating point (doc/failures/tdc-dummy-op.md)
TRAN = ".option method=trap rshunt=1e12\n.tran 1p {stop:.4e}\n"


def _meas_cycle(c, taps, leaves, resets=False):
    """Measures of cycle c: port edges, sampler crossings, clocks, q, ckr, leaf resets."""
    m = [f".meas tran tref{c} WHEN v(ref)={{vdd/2}} RISE={c}",
         f".meas tran tdiv{c} WHEN v(div)={{vdd/2}} RISE={c}"]
    if resets:
        m.append(f".meas tran tckr{c} WHEN v(ckr)={{vdd/2}} RISE={c}")
    for k in taps:
        # adjacent taps cross once on each edge: the rising wave of cycle c is crossing 2c-1,
        # whatever is still travelling from the cycle before
        m.append(f".meas tran tx{c}_{k} WHEN v(xdut.l{k})=v(xdut.l{k + 1}) CROSS={2 * c - 1}")
    for j in leaves:
        m.append(f".meas tran tk{c}_{j} WHEN v(xdut.dk{j})={{vdd/2}} RISE={c}")
        if resets:
            m.append(f".meas tran tkf{c}_{j} WHEN v(xdut.dk{j})={{vdd/2}} FALL={c}")
    return m


# transfer run timing. Cycle 1 samples 400 ps late, after the edge has passed tap 64 (350 ps at
# ss): every tap crossing happens with the samplers still in precharge, as it does before the
# sampling instant in use, so cycle 1 gives every sampler's threshold (a sampler that evaluates
# loads its taps more, and the line runs 0.8 ps a stage slower behind the sampling instant).
# Cycle 2 samples at zero delay; its q are held to cycle 1's thresholds. ref stays high past each
# sampling instant, and cycle 1 has ended, reset wave included, by T2 (2.0 ns at ss).
T1, T2 = 0.1e-9, 2.05e-9
HIGHS = (0.9e-9, 0.55e-9)
DELAYS = (400e-12, 0.0)
T_STOP = T2 + HIGHS[1] + 0.02e-9


def transfer_deck():
    starts = (T1, T2)
    ref = [(t, t + h) for t, h in zip(starts, HIGHS)]
    div = [(t + d, t + d + 0.5e-9) for t, d in zip(starts, DELAYS)]
    body = [kit_cells(["BUFx2_ASAP7_75t_L"]), _drivers(ref, div), f"Xdut vdd 0 ref div {QS} ckr tdc", _loads(QS.split()),
            TRAN.format(stop=T_STOP)]
    meas = []
    for c, (t0, high) in enumerate(zip(starts, HIGHS), start=1):
        # cycle 2 ends soon after its sampling instant: crossings up to tap 40 only
        meas += _meas_cycle(c, range(NTAP if c == 1 else 40), range(4), resets=c == 1)
        meas += [f".meas tran q{c}_{k} FIND v(q{k}) AT={t0 + high:.4e}" for k in range(NTAP)]
    meas += [".meas tran ileak FIND i(vdd) AT=0", f".meas tran qdd INTEG i(vdd) FROM=0 TO={T2:.4e}"]
    return "\n".join(body + meas)


def _cycle_thresholds(v, c, aperture, taps):
    """Thresholds of samplers TAPS in cycle c; aperture = (even samplers, odd samplers)."""
    return thresholds(v[f"tref{c}"], v[f"tdiv{c}"], [v[f"tx{c}_{k}"] for k in taps],
                      [v[f"tk{c}_{k // 16}"] for k in taps], [aperture[k % 2] for k in taps])


def run_transfer():
    """The whole-TDC run: its measures (dict)."""
    req = ["ileak", "qdd", "tckr1"] + [f"{p}{c}" for c in (1, 2) for p in ("tref", "tdiv")]
    req += [f"tx1_{k}" for k in range(NTAP)] + [f"tx2_{k}" for k in range(40)] + [f"q{c}_{k}" for c in (1, 2) for k in range(NTAP)]
    req += [f"tk{c}_{j}" for c in (1, 2) for j in range(4)] + [f"tkf1_{j}" for j in range(4)]
    return spicelib.run("tdc_transfer", transfer_deck(), minutes=15, required=req)


def transfer(v, aperture):
    """Figures of the transfer from the whole-TDC run V and the sampler aperture (s)."""
    vdd = spicelib.param("vdd")
    th = _cycle_thresholds(v, 1, aperture, range(NTAP))
    fig = transfer_figures(th)
    delays = [v[f"tdiv{c}"] - v[f"tref{c}"] for c in (1, 2)]
    if delays[0] < th[-1] + 20e-12:
        raise spicelib.SimulationFailed("tdc_transfer: cycle 1 sampled before the edge had passed every tap")
    # cycle 2 crosses the taps ahead of its sampling instant as cycle 1 did
    th2 = _cycle_thresholds(v, 2, aperture, range(40))
    ahead = [k for k in range(40) if th[k] < delays[1] - 20e-12]
    drift = max(abs(th[k] - th2[k]) for k in ahead)
    if drift > 0.06 * fig["step_ps"] * 1e-12:          # 0.44 ps at tt; 0.43 ps seen at ss
        raise spicelib.SimulationFailed(f"tdc_transfer: thresholds differ by {drift * 1e12:.2f} ps between cycles")
    for c in (1, 2):
        bits = [1.0 if v[f"q{c}_{k}"] > vdd / 2 else 0.0 for k in range(NTAP)]
        if bad := code_errors(th, delays[c - 1], bits):
            raise spicelib.SimulationFailed(f"tdc_transfer: cycle {c} ({delays[c - 1] * 1e12:.1f} ps): samplers {bad} "
                                            "read against their thresholds")
        fig[f"code{c}"] = sum(bits)
    fig["hold_ps"] = min(v[f"tkf1_{j}"] - v["tckr1"] for j in range(4)) * 1e12
    e_run = -vdd * v["qdd"]
    p_leak = -vdd * v["ileak"]
    # one whole cycle before T2; at 250 MHz a cycle is that energy, and leakage for the rest of 4 ns
    fig["power_mw"] = ((e_run - p_leak * T2) * F_REF + p_leak) * 1e3
    fig["th"] = th
    return fig


# aperture: two samplers on a real leaf (tdc_ctree) with real tap edges (line stages). An even
# sampler sees its rising tap (inp) move first and the falling one (inn) next; an odd sampler the
# falling tap (inn) first: the input common mode dips instead of rising and the nmos pair decides
# later (doc/failures/tdc-odd-even-aperture.md). The tap edge alternates polarity cycle by cycle:
# sampler E (inp = ta, inn = tb) is judged on the cycles where ta rises, sampler O (inp = tb,
# inn = ta) on those where tb rises; each loads the taps as the neighbouring sampler does.
AP_PERIOD = 0.3e-9


def aperture_deck(offsets):
    """Cycle i: clock at 40 ps, tap edge at 40 ps + offsets[i], ta rising in even cycles; q read
    at 195 ps (the decision ends by 175 ps at ss), reset from 200 ps."""
    n = len(offsets)
    clk = [(i * AP_PERIOD + 40e-12, i * AP_PERIOD + 200e-12) for i in range(n)]
    rst = [(i * AP_PERIOD + 200e-12, i * AP_PERIOD + 240e-12) for i in range(n)]

    def pwl(edges):
        pts = ["0 0"]
        for r, f in edges:
            pts += [f"{r:.4e} 0", f"{r + 15e-12:.4e} {{vdd}}", f"{f:.4e} {{vdd}}", f"{f + 15e-12:.4e} 0"]
        return "PWL(" + " ".join(pts) + ")"
    level, pts = "{vdd}", ["0 {vdd}"]
    for i, o in enumerate(offsets):
        t = i * AP_PERIOD + 40e-12 + o
        new = "0" if level != "0" else "{vdd}"
        pts += [f"{t:.4e} {level}", f"{t + 15e-12:.4e} {new}"]
        level = new
    body = [kit_cells(["BUFx2_ASAP7_75t_L"]), "Vdd vdd 0 {vdd}\nVdrv vdrv 0 {vdd}",
            f"Vcs cs 0 {pwl(clk)}\nRcs cs ci {{100*res_scale}}\nXbc ci vdrv 0 s BUFx2_ASAP7_75t_L_cdl",
            f"Vrs rs 0 {pwl(rst)}\nRrs rs ri {{100*res_scale}}\nXbr ri vdrv 0 r BUFx2_ASAP7_75t_L_cdl",
            f"Vts ts 0 PWL({' '.join(pts)})\nRts ts ti {{100*res_scale}}\nXbt ti vdrv 0 tin BUFx2_ASAP7_75t_L_cdl",
            "Cw_ci ci 0 {cw}\nCw_ri ri 0 {cw}\nCw_ti ti 0 {cw}\nCw_s s 0 {cw}\nCw_r r 0 {cw}\nCw_tin tin 0 {cw}",
            "* the leaf as in the TDC: 16 sampler clocks and the line-start load on each leaf",
            "Xct s r k3 k2 k1 k0 vdd 0 tdc_ctree",
            "Xl3 k3 vdd 0 tdc_saload16\nXl2 k2 vdd 0 tdc_saload16\nXl1 k1 vdd 0 tdc_saload16\nXl0 k0 vdd 0 tdc_saload16",
            "Xs3 k3 vdd 0 tdc_stload\nXs2 k2 vdd 0 tdc_stload\nXs1 k1 vdd 0 tdc_stload\nXs0 k0 vdd 0 tdc_stload",
            "Xse k0 ta tb qe vdd 0 tdc_sa\nXso k0 tb ta qo vdd 0 tdc_sa",
            "* taps: ta and tb loaded as line taps (next stage, two sampler inputs)",
            "Xa tin ta vdd 0 tdc_stage\nXb ta tb vdd 0 tdc_stage\nXc tb tc vdd 0 tdc_stage\nXd tc td vdd 0 tdc_stage",
            "Xtc tc vdd 0 tdc_tapload",
            f"Cl_qe qe 0 {{{D_PIN_F:.3e}*cap_scale}}\nCl_qo qo 0 {{{D_PIN_F:.3e}*cap_scale}}", TRAN.format(stop=n * AP_PERIOD)]
    meas = []
    for i in range(n):
        t0 = i * AP_PERIOD
        meas += [f".meas tran c{i} WHEN v(k0)={{vdd/2}} RISE={i + 1}",
                 f".meas tran x{i} WHEN v(ta)=v(tb) CROSS={i + 1}",
                 f".meas tran b{i} FIND v({'qe' if i % 2 == 0 else 'qo'}) AT={t0 + 195e-12:.4e}"]
    return "\n".join(body + meas)


def aperture_ps():
    """Apertures (s) of even and odd samplers: coarse sweeps of the tap edge against the clock,
    then fine ones across each flip."""
    vdd = spicelib.param("vdd")

    def sweep(name, offsets):
        n = len(offsets)
        v = spicelib.run(name, aperture_deck(offsets), minutes=5,
                         required=[f"{p}{i}" for i in range(n) for p in "cxb"])
        slack = [v[f"x{i}"] - v[f"c{i}"] for i in range(n)]
        bits = [1.0 if v[f"b{i}"] > vdd / 2 else 0.0 for i in range(n)]
        return [(slack[i::2], bits[i::2]) for i in (0, 1)]
    coarse = [o * 1e-12 for o in range(0, 100, 8) for _ in (0, 1)]
    found = sweep("tdc_aperture_coarse", coarse)
    fine = []
    for parity, (slack, bits) in enumerate(found):
        # the offset that puts the crossing at this parity's flip (+-4 ps), then +-4.5 ps in 0.75 ps steps
        centre = aperture_from_sweep(slack, bits) + coarse[parity] - slack[0]
        fine.append([centre + (i - 6) * 0.75e-12 for i in range(13)])
    found = sweep("tdc_aperture_fine", [o for pair in zip(*fine) for o in pair])
    return tuple(aperture_from_sweep(slack, bits) for slack, bits in found)


# mismatch slice: one cycle at zero delay, stopped once tap 35 has crossed (measures fail, and the
# bench with them, if a corner needs longer)
SL_T0 = 0.05e-9
SL_STOP = {"tt": 0.45e-9, "ff": 0.4e-9, "ss": 0.6e-9}


def slice_nodes(elements):
    """The slice's nets, in a fixed order (supplies and ground left out)."""
    return sorted({n for e in elements for n in e[2]} - {"0", "vdd"})


def slice_deck(elements, seed, nodeset=None):
    """One cycle at zero delay through the slice; seed 0 has no mismatch. NODESET: the operating
    point of seed 0 (a value for each slice net), from which a mismatch seed starts its transient
    (it settles in the 50 ps before the edges)."""
    ndev = sum(e[0] == "N" for e in elements)
    dvt = None
    if seed:
        import numpy
        dvt = numpy.random.default_rng(seed).normal(0.0, SIGMA_VT, ndev)
    lo, hi = MM_KEEP
    qs = [f"q{k}" for k in range(lo, hi + 1)]
    tran = TRAN.format(stop=SL_STOP.get(spicelib.corner(), 0.62e-9))
    if nodeset is not None:
        tran = tran.rstrip() + " uic\n"
    body = [kit_cells(["BUFx2_ASAP7_75t_L"]), _drivers([(SL_T0, SL_T0 + 1e-9)], [(SL_T0, SL_T0 + 0.5e-9)]),
            flat_text(elements, dvt), _loads(qs), tran]
    meas = _meas_cycle(1, range(lo, hi + 1), sorted({k // 16 for k in range(lo, hi + 1)}))
    nodes = slice_nodes(elements)
    if nodeset is None:
        meas += [f".meas tran op{i} FIND v({n}) AT=0" for i, n in enumerate(nodes)]
    else:
        # a mismatch seed's own operating point is not always found (tdc-dummy-op.md)
        meas += [f".ic v({n})={x:.5f}" for n, x in zip(nodes, nodeset)]
    return "\n".join(body + meas)


def slice_run(elements, seed, nodeset=None):
    """Thresholds of samplers MM_KEEP (s) of one slice sample, before the aperture is taken off;
    for seed 0 also its operating point (the nodeset of the others)."""
    lo, hi = MM_KEEP
    req = ["tref1", "tdiv1"] + [f"tx1_{k}" for k in range(lo, hi + 1)] + [f"tk1_{k // 16}" for k in range(lo, hi + 1)]
    if nodeset is None:
        req += [f"op{i}" for i in range(len(slice_nodes(elements)))]
    v = spicelib.run(f"tdc_slice_{seed}", slice_deck(elements, seed, nodeset), minutes=5, required=req)
    th = _cycle_thresholds(v, 1, (0.0, 0.0), range(lo, hi + 1))
    if nodeset is None:
        return th, [v[f"op{i}"] for i in range(len(slice_nodes(elements)))]
    return th


def slice_shifts(raw):
    """Offset (s) of each slice sample along the delay axis: minus the mean threshold of the
    samplers kept. The zero code of a sample moves by this over the step where codes are even;
    with the odd/even aperture the codes pair up, and the code-domain offset would jump between
    pairs instead of following the devices (doc/failures/tdc-odd-even-aperture.md)."""
    return [-sum(_finite(th, "thresholds")) / len(th) for th in raw]


def slice_offsets(raw, aperture, step):
    """Zero-input offsets (s), (zero code - 32) x step, of slice samples' raw thresholds."""
    lo = MM_KEEP[0]
    return [(zero_code([t - aperture[(lo + i) % 2] for i, t in enumerate(th)], lo) - ZERO) * step for th in raw]


def slice_elements():
    return slice_netlist(parse_subckts(Path(spicelib.env("SIGNOFF_NETLIST")).read_text()))


def mismatch_raw(samples=MM_SAMPLES, pool=None):
    """Raw thresholds of the slice without mismatch (first) and of seeds 1..samples."""
    elements = slice_elements()
    nominal, op = slice_run(elements, 0)
    if pool is None:
        return [nominal] + [slice_run(elements, s, op) for s in range(1, samples + 1)]
    return [nominal] + list(pool.map(lambda s: slice_run(elements, s, op), range(1, samples + 1)))


def mismatch_3sigma_ps(samples=MM_SAMPLES, pool=None):
    """3 sigma (ps) of the zero-input offset over seeds 1..samples (no aperture or step needed)."""
    return three_sigma(slice_shifts(mismatch_raw(samples, pool)[1:])) * 1e12


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:        # two ngspice runs at once, one thread each
        whole = pool.submit(run_transfer)
        aperture = aperture_ps()
        elements = slice_elements()
        nominal, op = slice_run(elements, 0)
        slices = [pool.submit(slice_run, elements, s, op) for s in range(1, MM_SAMPLES + 1)]
        fig = transfer(whole.result(), aperture)
        raw = [nominal] + [job.result() for job in slices]
    step = fig["step_ps"] * 1e-12
    offsets = slice_offsets(raw, aperture, step)
    spicelib.figure("tdc_step_ps", fig["step_ps"])
    spicelib.figure("tdc_zero_code", fig["zero_code"])
    spicelib.figure("tdc_offset_ps", fig["offset_ps"])
    spicelib.figure("tdc_range_ps", fig["range_ps"])
    spicelib.figure("tdc_dnl_max", fig["dnl_max"])
    spicelib.figure("tdc_code_zero", fig["code2"])
    spicelib.figure("tdc_hold_ps", fig["hold_ps"])
    spicelib.figure("tdc_aperture_even_ps", aperture[0] * 1e12)
    spicelib.figure("tdc_aperture_odd_ps", aperture[1] * 1e12)
    slice_err = offsets[0] * 1e12 - fig["offset_ps"]
    spicelib.figure("tdc_slice_err_ps", slice_err)
    # the slice serves the spread; its nominal must still sit within half a code of the whole TDC's
    # (its lumped sampler inputs put it 2.5 ps off at tt)
    if abs(slice_err) > 0.5 * fig["step_ps"]:
        raise spicelib.SimulationFailed(f"mismatch slice is {slice_err:.2f} ps off the whole TDC at nominal")
    spicelib.figure("tdc_mm_3sigma_ps", three_sigma(slice_shifts(raw[1:])) * 1e12)
    spicelib.figure("tdc_power_mw", fig["power_mw"])


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, BadInput) as failure:
        print(f"tdc bench: {failure}", file=sys.stderr)
        sys.exit(1)
