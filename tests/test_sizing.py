"""Tests of the sizing tables' extraction functions on curves with a known answer."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sizing  # noqa: E402


class VtConstantCurrent(unittest.TestCase):
    # subthreshold curve I = I0 exp((V - V0) / (n Ut)), n Ut = 30 mV: I reaches I_crit at
    # V0 + 0.03 ln(I_crit / I0)
    v = np.arange(0.0, 0.8, 0.002)
    i0, v0, nut = 1e-9, 0.10, 0.030

    def curve(self):
        return self.i0 * np.exp((self.v - self.v0) / self.nut)

    def test_known_crossing(self):
        i_crit = 352e-9
        expect = self.v0 + self.nut * np.log(i_crit / self.i0)   # 0.2761 V
        self.assertAlmostEqual(sizing.vt_constant_current(self.v, self.curve(), i_crit), expect, places=6)

    def test_negative_current_of_pmos_counts_by_magnitude(self):
        got = sizing.vt_constant_current(self.v, -self.curve(), 352e-9)
        self.assertAlmostEqual(got, 0.2761, places=3)

    def test_higher_criterion_gives_higher_vt(self):
        lo = sizing.vt_constant_current(self.v, self.curve(), 100e-9)
        hi = sizing.vt_constant_current(self.v, self.curve(), 1e-6)
        self.assertAlmostEqual(hi - lo, self.nut * np.log(10), places=5)

    def test_no_crossing_raises(self):
        with self.assertRaises(ValueError):
            sizing.vt_constant_current(self.v, np.full_like(self.v, 1e-12), 352e-9)

    def test_criterion_below_first_point_raises(self):
        with self.assertRaises(ValueError):
            sizing.vt_constant_current(self.v, self.curve() + 1e-6, 352e-9)

    def test_mismatched_or_decreasing_sweep_raises(self):
        with self.assertRaises(ValueError):
            sizing.vt_constant_current(self.v[::-1], self.curve(), 352e-9)
        with self.assertRaises(ValueError):
            sizing.vt_constant_current(self.v[:-1], self.curve(), 352e-9)

    def test_zero_current_raises(self):
        i = self.curve()
        i[3] = 0.0
        with self.assertRaises(ValueError):
            sizing.vt_constant_current(self.v, i, 352e-9)


class GmOverId(unittest.TestCase):
    def test_exponential_gives_one_over_n_ut(self):
        v = np.arange(0.0, 0.3, 0.002)
        g = sizing.gm_over_id(v, 1e-9 * np.exp(v / 0.030))
        self.assertTrue(np.allclose(g[1:-1], 1 / 0.030, rtol=1e-3))

    def test_square_law_gives_two_over_overdrive(self):
        v = np.arange(0.3, 0.7, 0.002)
        vt = 0.25
        g = sizing.gm_over_id(v, 1e-4 * (v - vt) ** 2)
        self.assertTrue(np.allclose(g[1:-1], 2 / (v[1:-1] - vt), rtol=1e-3))


class AtOverdrive(unittest.TestCase):
    def test_interpolates_and_marks_outside(self):
        v = np.linspace(0, 0.8, 401)
        y = 10 * v
        got = sizing.at_overdrive(v, y, 0.25, [-0.3, 0.0, 0.2, 0.6])
        self.assertTrue(np.isnan(got[0]) and np.isnan(got[3]))
        self.assertAlmostEqual(got[1], 2.5)
        self.assertAlmostEqual(got[2], 4.5)


class Measures(unittest.TestCase):
    def test_log_measures_read(self):
        log = "Transient analysis\nhl_i1f4             =  9.500000e-12 targ=  1e-10 trig= 9e-11\n"
        self.assertAlmostEqual(sizing.parse_measures(log, ["hl_i1f4"])["hl_i1f4"], 9.5e-12)

    def test_failed_measure_raises(self):
        log = "Transient analysis\nhl_i1f4 = 9.5e-12\n.meas tran lh_i1f4 failed!\n"
        with self.assertRaises(sizing.SimulationFailed):
            sizing.parse_measures(log, ["hl_i1f4", "lh_i1f4"])


if __name__ == "__main__":
    unittest.main()
