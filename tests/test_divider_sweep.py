"""tools/divider_sweep.py: the releases it places, one release judged from its edges (the error, the
ck edge that took it, a failure), the worst value, the sweep file read back, and the page listing
what failed."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_sweep as sw  # noqa: E402

T = 1 / 6e9


class Leads(unittest.TestCase):
    def test_both_apertures_in_quarter_picoseconds(self):
        got = sw.leads({"rise": 38.75e-12, "fall": 31.75e-12}, side=2, step=0.25e-12)
        self.assertEqual([e for e, _, _ in got], ["rise"] * 5 + ["fall"] * 5)
        self.assertAlmostEqual(got[0][2], 38.25e-12, delta=1e-18)
        self.assertAlmostEqual(got[4][2], 39.25e-12, delta=1e-18)
        self.assertAlmostEqual(got[7][2], 31.75e-12, delta=1e-18)
        self.assertAlmostEqual(got[7][1], 0.0, delta=1e-18)

    def test_bad_arguments_fail(self):
        with self.assertRaises(ValueError):
            sw.leads({"rise": 1e-12, "fall": 1e-12}, side=-1)
        with self.assertRaises(ValueError):
            sw.leads({"rise": 1e-12, "fall": 1e-12}, step=0)


class Judge(unittest.TestCase):
    CK = 0.1e-9 + np.arange(60) * T          # ck rises
    CKF = CK + 0.5 * T                       # ck falls
    N = 24

    def case(self, taking, r):
        """A release (reference edge) at r taken by the ck edge at `taking`."""
        ref = np.array([0.2e-9, r, r + 4e-9])
        rs_f = np.array([r - 0.15e-9])
        div = np.array([taking + (self.N - 0.5) * T + 20e-12])   # first div edge: N - 1/2 periods on
        return ref, rs_f, div

    def test_rising_edge_and_error(self):
        step = self.CK[5] - 10e-12
        r = step - 30e-12
        ref, rs_f, div = self.case(self.CK[5], r)
        err, frac, pol, periods = sw.judge(self.N, T, r, step, self.CK, self.CKF, ref, rs_f, div)
        self.assertEqual(pol, "rise")
        self.assertAlmostEqual(periods, 10e-12 / T, places=6)
        self.assertAlmostEqual(err, div[0] - (r + self.N * T), delta=1e-18)
        self.assertAlmostEqual(frac, err / T, places=9)

    def test_one_period_late_is_read(self):
        # the falling edge planned, its next rise took it (+1/2) and a whole period later (+1.5)
        step = self.CKF[5] - 10e-12
        r = step - 30e-12
        for k, want in ((6, 0.5), (7, 1.5)):
            ref, rs_f, div = self.case(self.CK[k], r)
            _, _, pol, periods = sw.judge(self.N, T, r, step, self.CK, self.CKF, ref, rs_f, div)
            self.assertEqual(pol, "rise")
            self.assertAlmostEqual(periods, want + 10e-12 / T, places=6)

    def test_failures_are_text(self):
        step = self.CK[5] - 10e-12
        r = step - 30e-12
        ref, rs_f, div = self.case(self.CK[5], r)
        self.assertIsInstance(sw.judge(self.N, T, r, step, self.CK, self.CKF, ref, np.array([]), div), str)
        self.assertIsInstance(sw.judge(self.N, T, r, step, self.CK, self.CKF, ref, rs_f, np.array([])), str)
        far = div + 3 * T                                          # a wrong first count
        self.assertIsInstance(sw.judge(self.N, T, r, step, self.CK, self.CKF, ref, rs_f, far), str)


ROWS = """edge,offset_ps,lead_ps,err_ps,err_frac,taken_by,periods,failure
rise,-0.25,38.50,+40.00,+0.2400,fall,0.70,
rise,+0.00,38.75,-45.00,-0.2700,rise,0.20,
fall,-0.25,31.50,+121.00,+0.7260,rise,1.68,
fall,+0.00,31.75,,,,,restart_error: no div edge after the release
"""


class WorstAndRows(unittest.TestCase):
    def test_worst_by_edge(self):
        rows = sw.read_rows(ROWS)
        self.assertAlmostEqual(sw.worst(rows), 0.726)
        self.assertAlmostEqual(sw.worst(rows, "rise"), -0.27)
        self.assertAlmostEqual(sw.worst(rows, "fall"), 0.726)
        self.assertIsNone(sw.worst([r for r in rows if r["failure"]]))

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            sw.read_rows("edge,offset_ps\nrise,0\n")
        with self.assertRaises(ValueError):
            sw.read_rows(ROWS.replace("rise,+0.00", "up,+0.00"))
        with self.assertRaises(ValueError):
            sw.read_rows(ROWS.replace("-0.2700", "x"))
        with self.assertRaises(ValueError):
            sw.read_rows(ROWS.splitlines()[0] + "\n")


class Page(unittest.TestCase):
    META = {"date": "2026-12-22 00:00 UTC", "commit": "abc", "dirty": ""}

    def test_failures_listed(self):
        log = "div_aperture_rise_ps = 38.75\ndiv_aperture_fall_ps = 31.75\nsweep_err_frac = 0.726\n"
        good = {"corner": "tt", "rc": 1, "cpu_s": 300.0, "wall_s": 300.0,
                "stdout": "row div_sweep_err, missed on the schematic: 0.726\n", "log": log, "csv": ROWS}
        gone = {"corner": "ss", "rc": 1, "cpu_s": 10.0, "wall_s": 10.0,
                "stdout": "divsweep ss: the command of bench divsweep exited with 1\n", "log": "", "csv": ""}
        text, failed = sw.page(self.META, [good, gone])
        self.assertIn("| tt | 38.75 | 31.75 | -0.270 | +0.726 | 4 | 1 |", text)
        self.assertIn("tt: worst at the fall aperture +0.726 T_dco", failed)
        self.assertIn("tt: 1 releases without a first div edge", failed)
        self.assertTrue(any(f.startswith("ss: exit 1") and "no releases" in f for f in failed))
        self.assertIn("| -0.25 | +0.240 f 0.7 | +0.726 r 1.7 |", text)


if __name__ == "__main__":
    unittest.main()
