"""Tests of the DCO bench's measurement and fitting code (benches/dco.py)."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402


def square(t, f_hz, t0=0.0, vdd=0.7, edge=10e-12):
    """A clock of frequency f_hz with its rising mid-crossings at t0 + k/f, linear edges."""
    phase = ((t - t0) * f_hz) % 1.0
    period = 1.0 / f_hz
    ramp = edge / period
    v = np.where(phase < 0.5 - ramp / 2, vdd, 0.0)
    v = np.where(phase >= 1 - ramp / 2, (phase - (1 - ramp / 2)) / ramp * vdd, v)
    v = np.where(phase < ramp / 2, (phase + ramp / 2) / ramp * vdd, v)
    fall = (phase >= 0.5 - ramp / 2) & (phase < 0.5 + ramp / 2)
    v = np.where(fall, (0.5 + ramp / 2 - phase) / ramp * vdd, v)
    return v


class CodeTest(unittest.TestCase):
    def test_units_follow_the_enable_rule(self):
        for n in (0, 1, 15, 16, 17, 63, 64, 65, 127, 128):
            self.assertEqual(dco.units_on(dco.code_levels(n)), n)

    def test_row_boundary_uses_the_new_row(self):
        lv = dco.code_levels(17)
        self.assertEqual((lv["row_on0"], lv["row_sel1"], lv["col0"], lv["col1"]), (1, 1, 1, 0))
        self.assertEqual(lv["row_sel0"], 0)

    def test_fine_bits_msb_and_lsb(self):
        lv = dco.code_levels(0, fine=64 + 1)
        self.assertEqual((lv["fine6"], lv["fine0"], lv["fine5"]), (1, 1, 0))

    def test_out_of_range_code_fails(self):
        for args in ((129, 0, 0), (-1, 0, 0), (0, 128, 0), (0, 0, 2)):
            with self.assertRaises(ValueError):
                dco.code_levels(*args)


class SegmentTest(unittest.TestCase):
    def setUp(self):
        # two segments: 2.0 GHz for 2 ns, then 5.0 GHz for 1 ns; 0.5 ps sampling
        self.t = np.arange(0, 3e-9, 0.5e-12)
        f = np.where(self.t < 2e-9, 2.0e9, 5.0e9)
        phase = np.concatenate([[0], np.cumsum(f[1:] * np.diff(self.t))])
        self.ck = square(phase, 1.0, edge=0.02)  # phase in cycles: 2 % of a cycle per edge
        self.i = np.where(self.t < 2e-9, 1e-3, 3e-3)
        self.vd = np.where(self.t < 2e-9, 0.69, 0.65)
        self.plan = [(0, 0, 0, 0.3, 2.0), (5, 0, 0, 0.3, 1.0)]

    def test_known_frequencies_current_and_supply(self):
        seg = dco.segment_measures(self.t, self.ck, self.i, self.vd, 0.7, self.plan, [0.0, 2.0])
        self.assertAlmostEqual(seg[0]["f_ghz"], 2.0, places=3)
        self.assertAlmostEqual(seg[1]["f_ghz"], 5.0, places=3)
        self.assertAlmostEqual(seg[1]["i_a"], 3e-3, places=6)
        self.assertAlmostEqual(seg[0]["vdco"], 0.69, places=4)

    def test_window_with_no_whole_period_fails(self):
        plan = [(0, 0, 0, 0.3, 0.5)]        # 0.2 ns after settling: under half a 2 GHz period
        with self.assertRaises(ValueError):
            dco.segment_measures(self.t, self.ck, self.i, self.vd, 0.7, plan, [0.0])

    def test_flat_waveform_fails(self):
        with self.assertRaises(ValueError):
            dco.segment_measures(self.t, np.zeros_like(self.t), self.i, self.vd, 0.7, self.plan, [0.0, 2.0])


class FitTest(unittest.TestCase):
    P = {"f0": 2.2, "k1": 78.0, "k2": -150.0, "k3": 250.0, "kf": 1.9, "kfn": -2.0}

    def points(self):
        pts = []
        for n in (0, 1, 16, 17, 64, 65, 127, 128):
            for m in (0, 127):
                pts.append((n, m, dco.model_f_ghz({**self.P}, n, m)))
        return pts

    def test_recovers_known_parameters(self):
        p = dco.fit_model(self.points())
        for key, value in self.P.items():
            self.assertAlmostEqual(p[key], value, delta=abs(value) * 1e-6 + 1e-6, msg=key)
        self.assertLess(p["rms_mhz"], 1e-6)

    def test_sign_of_fine_gain(self):
        pts = [(n, m, f - 2 * 0.0019 * m) for n, m, f in self.points()]   # kf = 1.9 - 3.8 = -1.9 MHz
        self.assertAlmostEqual(dco.fit_model(pts)["kf"], -1.9, places=6)
        self.assertAlmostEqual(dco.fit_model(pts)["kfn"], -2.0, places=5)

    def test_too_few_codes_fail(self):
        with self.assertRaises(ValueError):
            dco.fit_model([(0, 0, 2.0), (1, 0, 2.1), (2, 127, 2.4)])
        with self.assertRaises(ValueError):
            dco.fit_model([(0, 0, 2.0), (1, 0, float("nan")), (2, 0, 2.2), (3, 127, 2.5)])
        with self.assertRaises(ValueError):       # fine steps at one coarse code only: kfn unknown
            dco.fit_model([(0, 0, 2.0), (1, 0, 2.1), (2, 0, 2.2), (3, 0, 2.3), (3, 127, 2.5)])

    def test_preset_lands_on_the_target_mid_window(self):
        n, m = dco.preset(self.P, 6.0)
        self.assertTrue(32 <= m <= 95)
        self.assertLess(abs(dco.model_f_ghz(self.P, n, m) - 6.0) * 1e3, 1.0)

    def test_preset_outside_the_range_fails(self):
        with self.assertRaises(ValueError):
            dco.preset(self.P, 30.0)


class OverlapTest(unittest.TestCase):
    def seg(self, table):
        return [{"n": n, "fine": m, "dith": 0, "f_ghz": f} for (n, m), f in table.items()]

    def test_least_ratio_in_both_orders(self):
        a = {(0, 0): 2.00, (0, 127): 2.24, (1, 0): 2.08,      # 240 / 80 = 3.0
             (64, 0): 6.00, (64, 127): 6.20, (65, 0): 6.05}   # 200 / 50 = 4.0
        r = dco.overlap_ratios(self.seg(a))
        self.assertAlmostEqual(r[0], 3.0, places=6)
        self.assertAlmostEqual(r[64], 4.0, places=6)
        self.assertAlmostEqual(min(r.values()), 3.0, places=6)
        b = dict(reversed(list(a.items())))
        b[(1, 0)], b[(65, 0)] = 2.04, 6.10                    # now 6.0 at n = 0 and 2.0 at n = 64
        r = dco.overlap_ratios(self.seg(b))
        self.assertAlmostEqual(min(r.values()), 2.0, places=6)
        self.assertAlmostEqual(r[0], 6.0, places=6)

    def test_falling_step_fails(self):
        with self.assertRaises(ValueError):
            dco.overlap_ratios(self.seg({(0, 0): 2.0, (0, 127): 2.2, (1, 0): 1.99}))

    def test_missing_points_fail(self):
        with self.assertRaises(ValueError):
            dco.overlap_ratios(self.seg({(0, 0): 2.0, (1, 0): 2.1}))


if __name__ == "__main__":
    unittest.main()
