"""TDC bench (cell tdc): transfer, zero code, range, DNL, mismatch offset and power at one corner.

Runs (decks and logs in $SIGNOFF_DIR):
  tdc_transfer   the whole 32-step TDC, two reference cycles through kit buffers. Cycle 1 (div
                 400 ps late) gives every sampler's input-crossing time and clock time, so
                 every sampler's threshold delay (the transfer's transitions); the q read in
                 cycle 1 and in cycle 2 (zero delay) must agree with those thresholds, sampler by sampler. Also power and
                 how long q holds after ckr rises.
  tdc_aperture   the start of the TDC in small: a tree launches a four-stage line against the
                 clock tree's leaf, which clocks one odd and one even sampler on the shared tap;
                 the line's launch swept in 1 ps steps gives the sampling instant after the
                 clock's mid-swing (aperture) of each polarity.
  tdc_slice_*    the mismatch loop: the TDC flattened, samplers 13..18 and the line up to tap 19
                 kept (with the replica, both trees, latches, buffers and ckr), every other device
                 replaced by its gate load; each device has its own delvtrand (sigma 15 mV, numpy
                 seeds 1..K). Seed 0 is the slice without mismatch, held within half a code of
                 the whole TDC.

Whole-TDC transients cost about 20 s per ns on one core (490 BSIM-CMG devices, 1 ps steps, tt),
so the transfer is read from the crossing times of one cycle rather than from hundreds of swept
cycles. For another bench at the same corner: step_and_zero() (the transfer and aperture
runs: tdc_step_ps, tdc_zero_code and the 32 thresholds tdc_thresholds_s) and mismatch_3sigma_ps() (the seeded loop); the pure
measurement functions are tested in tests/test_tdc_transfer.py.
"""

import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcells  # noqa: E402
import spicelib  # noqa: E402

NTAP = 32
ZERO = 16
LEAF = 16                 # samplers on one clock leaf
ODD_SA = "tdc_sao"        # the odd samplers' cell (analog/tdc.sp)
SIGMA_VT = 0.015          # specification, "The IP": 15 mV threshold sigma on every device
MM_SAMPLES = 20           # K: seeds of the mismatch loop
MM_KEEP = (13, 18)        # samplers kept in the slice: the transfer's transitions around the zero
D_PIN_F = 0.59e-15        # DFFHQNx1_ASAP7_75t_L D pin (kit Liberty, TT): the load of each q
CLK_PIN_F = 0.49e-15      # DFFHQNx1_ASAP7_75t_L CLK pin: ckr drives four of them
F_REF = 250e6
KIT = "tdc_kit.sp"        # the kit's buffer (CDL view) for the drivers, written into $SIGNOFF_DIR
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
    """Step, zero code, offset, range and DNL from the 32 thresholds (s); times returned in ps."""
    th = _finite(th, "thresholds")
    if len(th) != NTAP:
        raise BadInput(f"{len(th)} thresholds, not {NTAP}")
    span = th[-1] - th[0]
    step = span / (NTAP - 1)
    z = zero_code(th)
    widths = [(b - a) / step for a, b in zip(th, th[1:])]
    return {"step_ps": step * 1e12, "zero_code": z, "offset_ps": (z - ZERO) * step * 1e12,
            "range_ps": span * 1e12, "dnl_max": max(abs(w - 1.0) for w in widths)}


def code_errors(th, delay, q, guard=1.0e-12):
    """Samplers whose read bit disagrees with their threshold at this cycle's delay.

    q[k] must be 1 when delay > th[k]; samplers within guard of their threshold are not judged
    (1 ps: the aperture sweep's steps, and the crossing times of a tap that the sampling instant
    overtakes, which a deciding sampler delays).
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

_KIT_LOCK = threading.Lock()


def kit_cells(names):
    """Write the kit cells NAMES (CDL view, as NAME_cdl, ports A VDD VSS Y) for the decks, once a
    run (two decks are written from two threads); the include line."""
    path = spicelib.workdir() / KIT
    with _KIT_LOCK:
        if getattr(kit_cells, "written", None) != (path, tuple(names)):
            kitcells.write_cdl(names, path)
            kit_cells.written = (path, tuple(names))
    return f".include {KIT}\n"


def parse_subckts(text):
    """{name: (ports, [element tokens])} of a SPICE text (comments dropped, then continuations
    joined, as ngspice reads it: a device line's comment does not hide its continuation)."""
    text = re.sub(r"\n\+", " ", "\n".join(line.split("$")[0] for line in text.splitlines()))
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
        # samplers outside KEEP; line stages (xl) and the last tap's dummy input (xlt) past tap hi + 1
        m = re.match(r"x(s|l|lt)(\d+)\.", name)
        return bool(m) and ((m[1] == "s" and not lo <= int(m[2]) <= hi) or (m[1] != "s" and int(m[2]) > hi + 1))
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
        if g in live - rails:
            model = rest[0].lower()
            nfin = int(re.search(r"nfin=(\d+)", " ".join(rest)).group(1))
            # a device with a rail on its channel loads as a gate over that rail; a sampler input
            # (channel between internal nodes) loads as in precharge, channel at vdd - Vt (tdc_tapload)
            how = "rail" if {d, s} & rails else "input"
            lumps[(g, model, how)] = lumps.get((g, model, how), 0) + nfin
    # every lump is a well-posed device (doc/failures/tdc-dummy-op.md): the rail devices on one gate
    # become a dummy inverter whose output is a node of its own; the sampler inputs a gate over a
    # channel from vdd to a node held at vdd - Vt, as tdc_tapload (5 fins for 4)
    gates = sorted({g for g, _, _ in lumps})
    for g in gates:
        fins_n, fins_p = lumps.get((g, "nmos_lvt", "rail"), 0), lumps.get((g, "pmos_lvt", "rail"), 0)
        if fins_n or fins_p:
            if not (fins_n and fins_p):
                raise spicelib.SimulationFailed(f"slice: rail load on {g} is not an inverter's ({fins_n} n, {fins_p} p fins)")
            o = f"lumpo_{g}"
            kept.append(("N", f"lumpn_{g}", [o, g, "0", "0"], ["nmos_lvt", "l=20n", f"nfin={fins_n}"]))
            kept.append(("N", f"lumpp_{g}", [o, g, "vdd", "vdd"], ["pmos_lvt", "l=20n", f"nfin={fins_p}"]))
            kept.append(("C", f"lumpw_{o}", [o, "0"], ["{cw}"]))
        fins = lumps.get((g, "nmos_lvt", "input"), 0)
        if lumps.get((g, "pmos_lvt", "input"), 0):
            raise spicelib.SimulationFailed(f"slice: a pmos sampler input on {g} has no lump")
        if fins:
            x = f"lumpx_{g}"
            kept.append(("N", f"lumpi_{g}", ["vdd", g, x, "0"], ["nmos_lvt", "l=20n", f"nfin={fins + round(fins / 4)}"]))
            kept.append(("N", f"lumpf_{g}", ["vdd", "vdd", x, "0"], ["nmos_lvt", "l=20n", f"nfin={max(1, round(fins / 4))}"]))
            kept.append(("C", f"lumpw_{x}", [x, "0"], ["{cw}"]))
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


# rshunt: 1 Tohm from every node to ground (0.7 pA), as in the loop's deck. chgtol: the step
# control counts the charge on the femtofarad wire loads, so that the simulator resolves the TDC's
# edges instead of striding over them (doc/failures/tdc-loop-timestep.md); the 1 ps maximum step
# holds the crossing times to a fraction of a picosecond.
TRAN = ".option method=trap rshunt=1e12 chgtol=1e-17\n.tran 1p {stop:.4e} 0 1p\n"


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


# transfer run timing. Cycle 1 samples 400 ps late, after the edge has passed tap 32 (about 330 ps
# at ss): every tap crossing happens with the samplers still in precharge, as it does before the
# sampling instant in use, so cycle 1 gives every sampler's threshold (a sampler that evaluates
# loads its taps more, and the line runs slower behind the sampling instant). Cycle 2 samples at
# zero delay; its q are held to cycle 1's thresholds. q is read as ref falls, after the sampling
# instant (0.73 ns at ss in cycle 1), and cycle 1 has ended, reset wave included, by T2 (1.55 ns at ss).
T1, T2 = 0.1e-9, 1.65e-9
HIGHS = (0.78e-9, 0.45e-9)
DELAYS = (400e-12, 0.0)
T_STOP = T2 + HIGHS[1] + 0.02e-9
X2_TAPS = 24              # cycle 2 ends soon after its sampling instant: crossings up to tap 24 only


def transfer_deck():
    starts = (T1, T2)
    ref = [(t, t + h) for t, h in zip(starts, HIGHS)]
    # div pulses of 300 ps, the divider's shortest: the div-side latch's set input falls before
    # the reset arrives, so tdc_hold_ps is the reset path's (ckr to the leaves' fall), as in the loop
    div = [(t + d, t + d + 0.3e-9) for t, d in zip(starts, DELAYS)]
    body = [kit_cells(["BUFx2_ASAP7_75t_L"]), _drivers(ref, div), f"Xdut vdd 0 ref div {QS} ckr tdc", _loads(QS.split()),
            TRAN.format(stop=T_STOP)]
    meas = []
    for c, (t0, high) in enumerate(zip(starts, HIGHS), start=1):
        meas += _meas_cycle(c, range(NTAP if c == 1 else X2_TAPS), range(NTAP // LEAF), resets=c == 1)
        meas += [f".meas tran q{c}_{k} FIND v(q{k}) AT={t0 + high:.4e}" for k in range(NTAP)]
    meas += [".meas tran ileak FIND i(vdd) AT=0", f".meas tran qdd INTEG i(vdd) FROM=0 TO={T2:.4e}"]
    return "\n".join(body + meas)


def _cycle_thresholds(v, c, aperture, taps):
    """Thresholds of samplers TAPS in cycle c; aperture = (even samplers, odd samplers)."""
    return thresholds(v[f"tref{c}"], v[f"tdiv{c}"], [v[f"tx{c}_{k}"] for k in taps],
                      [v[f"tk{c}_{k // LEAF}"] for k in taps], [aperture[k % 2] for k in taps])


def run_transfer():
    """The whole-TDC run: its measures (dict)."""
    req = ["ileak", "qdd", "tckr1"] + [f"{p}{c}" for c in (1, 2) for p in ("tref", "tdiv")]
    req += [f"tx1_{k}" for k in range(NTAP)] + [f"tx2_{k}" for k in range(X2_TAPS)]
    req += [f"q{c}_{k}" for c in (1, 2) for k in range(NTAP)]
    req += [f"tk{c}_{j}" for c in (1, 2) for j in range(NTAP // LEAF)] + [f"tkf1_{j}" for j in range(NTAP // LEAF)]
    return spicelib.run("tdc_transfer", transfer_deck(), minutes=10, required=req)


def transfer(v, aperture):
    """Figures of the transfer from the whole-TDC run V and the sampler apertures (s)."""
    vdd = spicelib.param("vdd")
    th = _cycle_thresholds(v, 1, aperture, range(NTAP))
    fig = transfer_figures(th)
    delays = [v[f"tdiv{c}"] - v[f"tref{c}"] for c in (1, 2)]
    if delays[0] < th[-1] + 20e-12:
        raise spicelib.SimulationFailed("tdc_transfer: cycle 1 sampled before the edge had passed every tap")
    # cycle 2 crosses the taps ahead of its sampling instant as cycle 1 did
    th2 = _cycle_thresholds(v, 2, aperture, range(X2_TAPS))
    ahead = [k for k in range(X2_TAPS) if th[k] < delays[1] - 20e-12]
    if not ahead:
        raise spicelib.SimulationFailed("tdc_transfer: no tap crossed ahead of cycle 2's sampling instant")
    drift = max(abs(th[k] - th2[k]) for k in ahead)
    if drift > 0.1 * fig["step_ps"] * 1e-12:           # 0.36 ps seen at ff (5.5 ps step)
        raise spicelib.SimulationFailed(f"tdc_transfer: thresholds differ by {drift * 1e12:.2f} ps between cycles")
    for c in (1, 2):
        bits = [1.0 if v[f"q{c}_{k}"] > vdd / 2 else 0.0 for k in range(NTAP)]
        if bad := code_errors(th, delays[c - 1], bits):
            raise spicelib.SimulationFailed(f"tdc_transfer: cycle {c} ({delays[c - 1] * 1e12:.1f} ps): samplers {bad} "
                                            "read against their thresholds")
        fig[f"code{c}"] = sum(bits)
    fig["hold_ps"] = min(v[f"tkf1_{j}"] - v["tckr1"] for j in range(NTAP // LEAF)) * 1e12
    e_run = -vdd * v["qdd"]
    p_leak = -vdd * v["ileak"]
    # one whole cycle before T2; at 250 MHz a cycle is that energy, and leakage for the rest of 4 ns
    fig["power_mw"] = ((e_run - p_leak * T2) * F_REF + p_leak) * 1e3
    fig["th"] = th
    return fig


# aperture: the start of the TDC in small. A second tree (as the ref side's) launches a four-stage
# line from its leaf at the offset; the clock tree's leaf clocks sampler 1 (odd, ODD_SA: inp = l2,
# inn = l1) and sampler 2 (even, tdc_sa: inp = l2, inn = l3), each tap loaded as in the TDC. The
# even sampler sees its rising tap (inp) move first, the odd one its falling tap (inn), so the
# input common mode at the crossing sits high for one and low for the other
# (doc/failures/tdc-odd-even-aperture.md). Both are judged in every cycle.
AP_PERIOD = 0.3e-9
AP_OFFSETS = [(-12 + i) * 1e-12 for i in range(23)]   # covers the apertures of both polarities at tt, ss and ff (11 to 25 ps), 4 ps to spare


def aperture_deck(offsets):
    """Cycle i: clock tree set at 40 ps, line tree set at 40 ps + offsets[i]; q read at 195 ps
    (the decision ends by 175 ps at ss), both trees reset from 200 ps."""
    n = len(offsets)

    def pwl(edges):
        pts = ["0 0"]
        for r, f in edges:
            pts += [f"{r:.4e} 0", f"{r + 15e-12:.4e} {{vdd}}", f"{f:.4e} {{vdd}}", f"{f + 15e-12:.4e} 0"]
        return "PWL(" + " ".join(pts) + ")"
    clk = [(i * AP_PERIOD + 40e-12, i * AP_PERIOD + 120e-12) for i in range(n)]
    lin = [(i * AP_PERIOD + 40e-12 + o, i * AP_PERIOD + 120e-12) for i, o in enumerate(offsets)]
    rst = [(i * AP_PERIOD + 200e-12, i * AP_PERIOD + 240e-12) for i in range(n)]
    body = [kit_cells(["BUFx2_ASAP7_75t_L"]), "Vdd vdd 0 {vdd}\nVdrv vdrv 0 {vdd}",
            f"Vcs cs 0 {pwl(clk)}\nRcs cs ci {{100*res_scale}}\nXbc ci vdrv 0 s BUFx2_ASAP7_75t_L_cdl",
            f"Vls ls 0 {pwl(lin)}\nRls ls li {{100*res_scale}}\nXbl li vdrv 0 sl BUFx2_ASAP7_75t_L_cdl",
            f"Vrs rs 0 {pwl(rst)}\nRrs rs ri {{100*res_scale}}\nXbr ri vdrv 0 r BUFx2_ASAP7_75t_L_cdl",
            "Cw_ci ci 0 {cw}\nCw_li li 0 {cw}\nCw_ri ri 0 {cw}\nCw_s s 0 {cw}\nCw_sl sl 0 {cw}\nCw_r r 0 {cw}",
            "* clock tree: 16 sampler clocks and the line-start load on each leaf, two real samplers on k0",
            "Xct s r k1 k0 vdd 0 tdc_ctree",
            "Xcl1 k1 vdd 0 tdc_saload16\nXcs1 k1 vdd 0 tdc_stload\nXcs0 k0 vdd 0 tdc_stload",
            "* on k0 the other 14 samplers' clock load (tdc_saload16 less one even and one odd sampler)",
            "Ncln0 kd k0 0 0 nmos_lvt l=20n nfin=91\nNclp0 kd k0 vdd vdd pmos_lvt l=20n nfin=30\nCw_kd kd 0 {cw}",
            "* line tree: leaf l0 launches the line as the ref side's does",
            "Xlt sl r j1 l0 vdd 0 tdc_ctree",
            "Xll1 j1 vdd 0 tdc_saload16\nXll0 l0 vdd 0 tdc_saload16\nXls1 j1 vdd 0 tdc_stload",
            "Xl1 l0 l1 vdd 0 tdc_stage\nXl2 l1 l2 vdd 0 tdc_stage\nXl3 l2 l3 vdd 0 tdc_stage\nXl4 l3 l4 vdd 0 tdc_stage",
            f"Xso k0 l2 l1 qo vdd 0 {ODD_SA}\nXse k0 l2 l3 qe vdd 0 tdc_sa",
            "* the inputs of samplers 0 and 3 on l0, l1 and l3; l4 as a line tap",
            "Xt0 l0 vdd 0 tdc_tapload1\nXt1 l1 vdd 0 tdc_tapload1\nXt3 l3 vdd 0 tdc_tapload1\nXt4 l4 vdd 0 tdc_tapload",
            "Xl5 l4 l5 vdd 0 tdc_stage",
            f"Cl_qe qe 0 {{{D_PIN_F:.3e}*cap_scale}}\nCl_qo qo 0 {{{D_PIN_F:.3e}*cap_scale}}", TRAN.format(stop=n * AP_PERIOD)]
    meas = []
    for i in range(n):
        t0 = i * AP_PERIOD
        meas += [f".meas tran c{i} WHEN v(k0)={{vdd/2}} RISE={i + 1}",
                 # l1/l2 and l2/l3 cross once on each edge of the line: the rising wave is crossing 2i+1
                 f".meas tran xo{i} WHEN v(l1)=v(l2) CROSS={2 * i + 1}",
                 f".meas tran xe{i} WHEN v(l2)=v(l3) CROSS={2 * i + 1}",
                 f".meas tran bo{i} FIND v(qo) AT={t0 + 195e-12:.4e}",
                 f".meas tran be{i} FIND v(qe) AT={t0 + 195e-12:.4e}"]
    return "\n".join(body + meas)


def aperture_ps():
    """Apertures (s) of even and odd samplers from one sweep of the line's launch against the clock."""
    vdd = spicelib.param("vdd")
    n = len(AP_OFFSETS)
    v = spicelib.run("tdc_aperture", aperture_deck(AP_OFFSETS), minutes=5,
                     required=[f"{p}{i}" for i in range(n) for p in ("c", "xo", "xe", "bo", "be")])
    out = []
    for x, b in (("xe", "be"), ("xo", "bo")):
        slack = [v[f"{x}{i}"] - v[f"c{i}"] for i in range(n)]
        bits = [1.0 if v[f"{b}{i}"] > vdd / 2 else 0.0 for i in range(n)]
        out.append(aperture_from_sweep(slack, bits))
    return tuple(out)


def step_and_zero():
    """The transfer and aperture runs at this corner: {tdc_step_ps, tdc_zero_code,
    tdc_thresholds_s} (for the loop and model benches). tdc_thresholds_s: the 32 thresholds (s,
    ascending) of the transfer, tap k reading 1 when div - ref > th[k]."""
    fig = transfer(run_transfer(), aperture_ps())
    return {"tdc_step_ps": fig["step_ps"], "tdc_zero_code": fig["zero_code"], "tdc_thresholds_s": list(fig["th"])}


# mismatch slice: one cycle at zero delay, stopped once tap 19 has crossed (measures fail, and the
# bench with them, if a corner needs longer)
SL_T0 = 0.05e-9
SL_STOP = {"tt": 0.30e-9, "ff": 0.26e-9, "ss": 0.40e-9}     # tap 19 crosses at 0.263 ns at tt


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
    tran = TRAN.format(stop=SL_STOP.get(spicelib.corner(), 0.40e-9))
    if nodeset is not None:
        tran = tran.rstrip() + " uic\n"
    body = [kit_cells(["BUFx2_ASAP7_75t_L"]), _drivers([(SL_T0, SL_T0 + 1e-9)], [(SL_T0, SL_T0 + 0.5e-9)]),
            flat_text(elements, dvt), _loads(qs), tran]
    meas = _meas_cycle(1, range(lo, hi + 1), sorted({k // LEAF for k in range(lo, hi + 1)}))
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
    req = ["tref1", "tdiv1"] + [f"tx1_{k}" for k in range(lo, hi + 1)] + [f"tk1_{k // LEAF}" for k in range(lo, hi + 1)]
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
    taken along the delay axis it does not depend on which code the zero happens to fall in."""
    return [-sum(_finite(th, "thresholds")) / len(th) for th in raw]


def slice_offsets(raw, aperture, step):
    """Zero-input offsets (s), (zero code - 16) x step, of slice samples' raw thresholds."""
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
    if abs(slice_err) > 0.5 * fig["step_ps"]:
        raise spicelib.SimulationFailed(f"mismatch slice is {slice_err:.2f} ps off the whole TDC at nominal")
    spicelib.figure("tdc_mm_3sigma_ps", three_sigma(slice_shifts(raw[1:])) * 1e12)
    spicelib.figure("tdc_power_mw", fig["power_mw"])


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, BadInput, KeyError, OSError) as failure:
        print(f"tdc bench: {failure}", file=sys.stderr)
        sys.exit(1)
