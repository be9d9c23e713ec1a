"""The datasheet's phase-noise plot, doc/plots/phase_noise.png, from finished model bench runs.

  /usr/bin/python3 tools/plot_phase_noise.py RUN_FOLDER OUT_PNG "RUN LABEL"

RUN_FOLDER holds spec/model/<corner>/ of a model bench run (build/signoff/adpll.sim.model after
`signoff sim signoff/adpll.toml model --corner tt`, or build/signoff/adpll after a whole run); one
panel for each of tt and ss that it holds. Each panel: L(f) at 6 GHz of the free-running DCO (its
white and flicker figures in model.params, from the DCO noise bench) and of the locked loop's
model runs (jitter_all.txt, jitter_dco.txt, jitter_tdc.txt, jitter_dither.txt): every source, the
DCO's noise alone, the TDC's quantisation alone, the modulator's dither alone, with each run's
jitter from 10 kHz to 100 MHz; the TDC alone has no random source, so its label gives its
largest line in dBc, not a jitter. The title names the run and says that the figures are model
estimates from simulated sensitivities and device noise. A missing or garbled input raises.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss")
RUNS = [("all", "jitter_ps", "every source"), ("dco", "jitter_dco_ps", "DCO noise, closed loop"),
        ("tdc", "tdc_spur1_dbc", "TDC quantisation alone, no random source"), ("dither", "jitter_dither_ps", "dither")]


def read_spectrum(path):
    """[(f, L)] of a jitter task's spectrum file; raises when it is missing, empty or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no spectrum")
    rows = []
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            f, level = (float(x) for x in line.split())
        except ValueError:
            raise ValueError(f"{path}:{lineno}: not 'f L': {line.strip()[:60]!r}") from None
        if not (f > 0 and math.isfinite(level)):
            raise ValueError(f"{path}:{lineno}: bad values")
        rows.append((f, level))
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} points")
    return rows


def read_figures(path):
    """{name: value} of the `name = number` lines of a bench's command log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no log")
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", path.read_text(), re.M)
            if re.fullmatch(r"[-+0-9.eE]+", m[2])}


def free_running(params):
    """(L(1 MHz) white (dBc/Hz), flicker corner (Hz)) from a model.params file."""
    text = Path(params).read_text()
    got = {}
    for key in ("dco_pn_dbc_1mhz", "dco_flicker_corner_hz"):
        m = re.search(rf"^{key}\s*=\s*(\S+)", text, re.M)
        if not m or m[1] == "none":
            raise ValueError(f"{params}: {key} missing or none")
        got[key] = float(m[1])
    return got["dco_pn_dbc_1mhz"], got["dco_flicker_corner_hz"]


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, out, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corners = [c for c in CORNERS if (run / "spec" / "model" / c).is_dir()]
    if not corners:
        raise ValueError(f"{run}: no model bench folder at tt or ss")
    fig, axes = plt.subplots(1, len(corners), figsize=(5.6 * len(corners), 4.0), squeeze=False, sharey=True)
    for ax, corner in zip(axes[0], corners):
        folder = run / "spec" / "model" / corner
        figures = read_figures(folder / "command.log")
        pn1, fc = free_running(folder / "model.params")
        fs = [10 ** (4 + k / 20) for k in range(81)]
        ax.semilogx(fs, [pn1 - 20 * math.log10(f / 1e6) + 10 * math.log10(1 + fc / f) for f in fs], "k--",
                    lw=1, label=f"DCO free-running ({pn1:.1f} dBc/Hz white at 1 MHz, corner {fc / 1e3:.0f} kHz)")
        for src, key, what in RUNS:
            rows = read_spectrum(folder / f"jitter_{src}.txt")
            if key not in figures:
                raise ValueError(f"{folder}: {key} missing from the log")
            ax.semilogx([r[0] for r in rows], [r[1] for r in rows], lw=1.6 if src == "all" else 1,
                        label=f"{what}: {figures[key]:.2f} ps" if key.endswith("_ps") else
                        f"{what}: a limit cycle, largest line {figures[key]:.1f} dBc "
                        f"at {figures['tdc_spur1_mhz']:.3g} MHz")
        ax.set_xlim(1e4, 1.25e8)
        ax.set_ylim(-160, -50)
        ax.set_xlabel("offset (Hz)")
        ax.set_title(f"corner {corner}")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7, loc="lower left")
    axes[0][0].set_ylabel("L(f) at 6 GHz (dBc/Hz)")
    fig.suptitle(f"Phase noise by source, loop model, estimates from simulated sensitivities and device noise\n"
                 f"{label}; jitter 10 kHz to 100 MHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as exc:
        print(f"plot_phase_noise: {exc}", file=sys.stderr)
        sys.exit(1)
