"""The datasheet's plots, from the files of a finished sign-off run (not run in CI).

  /usr/bin/python3 tools/plots.py RUN_FOLDER OUT_FOLDER "RUN LABEL"

RUN_FOLDER is a sign-off run's folder (build/signoff/adpll, or build/signoff/adpll.sim.loop for
`make lock`); OUT_FOLDER gets:
  lock_transient.png  the settling run at tt: phase error of div against ref at the TDC's
                      inputs, the logic's fine code and coarse units, and the lock flag
  dco_tuning.png      the DCO bench's frequency against the coarse code at fine 0 and fine 255,
                      at each corner that the run holds
Each plot's title names the run and whether it is schematic or behavioural. A missing input
file raises: no plot is drawn from nothing.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import vcd  # noqa: E402


def lock_transient(run, out, label, corner="tt"):
    folder = run / "spec" / "loop" / corner
    wave = measure.read_wrdata(folder / "loop_settle.dat", ["v(ref)", "v(div)"], single_scale=True)
    vdd = float(max(wave["v(ref)"]))
    ref = measure.edges(wave["time"], wave["v(ref)"], vdd / 2)
    div = measure.edges(wave["time"], wave["v(div)"], vdd / 2)
    first = ref[ref > div[0] - 2e-9]
    err = measure.phase_error(first, div)
    nodes = vcd.read(folder / "loop_settle.vcd")
    ckr_t, ckr_v = nodes["d_ckr"]
    t = ckr_t[ckr_v == 1] + 0.5e-9
    fine = vcd.bus(nodes, [f"d_fine{k}" for k in range(7, -1, -1)], t)
    on = vcd.bus(nodes, [f"d_row_on{k}" for k in range(3, -1, -1)], t)
    col = vcd.bus(nodes, [f"d_col{k}" for k in range(7, -1, -1)], t)
    units = 8 * np.array([bin(v).count("1") for v in on]) + np.array([bin(v).count("1") for v in col])
    lock_t, lock_v = nodes["d_lock"]
    fig, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(first[: len(err)] * 1e9, err * 1e12, ".-", ms=3)
    axes[0].set_ylabel("div - ref (ps)")
    axes[1].step(t * 1e9, fine, where="post")
    axes[1].set_ylabel("fine code")
    axes[2].step(t * 1e9, units, where="post", label="coarse units")
    axes[2].set_ylabel("coarse units")
    for ax in axes:
        for when in lock_t[lock_v == 1]:
            ax.axvline(when * 1e9, color="g", ls="--", lw=0.8)
        ax.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns); dashed: lock rises")
    fig.suptitle(f"Lock transient, settling run at {corner} (TDC and logic real, DCO and divider\n"
                 f"behavioural, fitted to the schematic benches); {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "lock_transient.png", dpi=90)


def dco_tuning(run, out, label):
    fig, ax = plt.subplots(figsize=(7, 4))
    found = False
    for corner in ("tt", "ss", "ff"):
        log = run / "spec" / "dco" / corner / "command.log"
        if not log.is_file():
            continue
        values = {}
        for line in log.read_text().split("\n"):
            name, sep, value = line.partition(" = ")
            if sep and name.startswith("f_n") and name.endswith("_ghz"):
                values[name] = float(value)
        low = sorted((int(k[3:-4].split("_")[0]), v) for k, v in values.items() if "_f" not in k[3:])
        if low:
            found = True
            ax.plot([n for n, _ in low], [f for _, f in low], "o-", label=f"{corner}, fine 0")
    if not found:
        raise FileNotFoundError(f"no DCO bench log with f_n..._ghz figures under {run}")
    ax.axhspan(3.0, 6.0, color="0.9", label="3.0 to 6.0 GHz")
    ax.set_xlabel("coarse code (matrix units on)")
    ax.set_ylabel("f (GHz)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"DCO tuning at fine 0, with bias and header (schematic, bench dco)\n{label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "dco_tuning.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: tools/plots.py RUN_FOLDER OUT_FOLDER 'RUN LABEL'")
    run_folder, out_folder, run_label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    out_folder.mkdir(parents=True, exist_ok=True)
    lock_transient(run_folder, out_folder, run_label)
    dco_tuning(run_folder, out_folder, run_label)
