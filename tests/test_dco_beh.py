"""Tests of the behavioural DCO (model/dco_beh.sp) in ngspice: frequency against its formula at a
fixed code, and a code step that changes the frequency with no phase jump."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
from measure import edges, read_wrdata  # noqa: E402

VDD = 0.7
P = {"f0": 2.2, "k1": 78.0, "k2": -150.0, "k3": 250.0, "kf": 1.9, "kfn": -2.0}


def run_deck(levels, step=None, tstop_ns=6.0):
    """ck_out of dco_beh at the code `levels` (0/1 per control); `step` = (control, t_ns) raises
    that control at t_ns with a 20 ps edge. Returns (time, ck_out)."""
    lines = ["* dco_beh test", f".param vdd={VDD}", ".options method=trap",
             f".include {ROOT / 'model' / 'dco_beh.sp'}", "Vdd vdd 0 {vdd}"]
    for c in dco.CONTROLS:
        if step and step[0] == c:
            t = step[1]
            lines.append(f"V_{c} {c} 0 PWL(0 0 {t}n 0 {t + 0.02}n {VDD})")
        else:
            lines.append(f"V_{c} {c} 0 {levels[c] * VDD}")
    params = " ".join(f"{k}={v}" for k, v in P.items())
    lines += ["X1 vdd vdd_dco 0 " + " ".join(dco.CONTROLS) + f" ck_div ck_out dco_beh {params}",
              "Cl ck_out 0 1f", "Cd ck_div 0 1f",
              ".control", f"tran 0.5p {tstop_ns}n", "set wr_singlescale", "wrdata beh.dat v(ck_out)",
              ".endc", ".end"]
    with tempfile.TemporaryDirectory() as tmp:
        deck = Path(tmp) / "beh.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp, capture_output=True, text=True, timeout=300)
        log = done.stdout + done.stderr
        if done.returncode != 0 or "rror" in log:
            raise RuntimeError(f"ngspice failed on the dco_beh deck:\n{log[-2000:]}")
        wave = read_wrdata(Path(tmp) / "beh.dat", ["ck"], single_scale=True)
    return wave["time"], wave["ck"]


class BehaviouralDcoTest(unittest.TestCase):
    def test_frequency_matches_the_formula(self):
        n, m = 37, 45                      # rows 0, 1 on; row 2 selected with col0..col4; fine 45
        t, ck = run_deck(dco.code_levels(n, fine=m - 1, dith=1))
        e = edges(t, ck, VDD / 2)
        e = e[e > 1e-9]
        f = (len(e) - 1) / (e[-1] - e[0]) / 1e9
        want = dco.model_f_ghz(P, n, m)
        self.assertLess(abs(f / want - 1), 1e-3, f"{f:.5f} GHz against {want:.5f} GHz")

    def test_code_step_moves_frequency_without_a_phase_jump(self):
        n = 64
        t_step = 3.0
        t, ck = run_deck(dco.code_levels(n), step=("fine6", t_step), tstop_ns=6.0)
        e = edges(t, ck, VDD / 2)
        f1, f2 = dco.model_f_ghz(P, n, 0), dco.model_f_ghz(P, n, 64)
        before, after = e[e < t_step * 1e-9], e[e > (t_step + 0.05) * 1e-9]
        p1 = np.mean(np.diff(before[before > 1e-9]))
        p2 = np.mean(np.diff(after))
        self.assertLess(abs(1 / p1 / 1e9 / f1 - 1), 1e-3)
        self.assertLess(abs(1 / p2 / 1e9 / f2 - 1), 1e-3)
        self.assertGreater(1 / p2, 1 / p1)               # fine up, frequency up
        # phase continuity: the first edge after the step where the phase, carried across the
        # step at the old then the new frequency (the 20 ps ramp taken at its middle), says it is
        t_mid = (t_step + 0.01) * 1e-9
        phase_at_step = (t_mid - before[-1]) / p1
        predicted = t_mid + (1 - phase_at_step) * p2
        first = e[e > t_mid][0]
        self.assertLess(abs(first - predicted), 0.5e-12, f"edge {first * 1e12:.2f} ps, predicted {predicted * 1e12:.2f} ps")


if __name__ == "__main__":
    unittest.main()
