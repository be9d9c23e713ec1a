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
        for n in (0, 1, 7, 8, 9, 15, 16, 23, 24, 31, 32):
            self.assertEqual(dco.units_on(dco.code_levels(n)), n)

    def test_row_boundary_uses_the_new_row(self):
        lv = dco.code_levels(9)
        self.assertEqual((lv["row_on0"], lv["row_sel1"], lv["col0"], lv["col1"]), (1, 1, 1, 0))
        self.assertEqual((lv["row_sel0"], lv["row_on1"]), (0, 0))
        lv = dco.code_levels(8)          # row 0 full, row 1 selected with no column
        self.assertEqual((lv["row_on0"], lv["row_sel1"], lv["col0"]), (1, 1, 0))

    def test_fine_bits_msb_and_lsb(self):
        lv = dco.code_levels(0, fine=128 + 1)
        self.assertEqual((lv["fine7"], lv["fine0"], lv["fine6"]), (1, 1, 0))

    def test_port_order_msb_first(self):
        self.assertEqual(dco.CONTROLS[:4], ["row_on3", "row_on2", "row_on1", "row_on0"])
        self.assertEqual(dco.CONTROLS[8], "col7")
        self.assertEqual(dco.CONTROLS[16:], ["fine7", "fine6", "fine5", "fine4", "fine3", "fine2", "fine1",
                                             "fine0", "dith"])

    def test_out_of_range_code_fails(self):
        for args in ((33, 0, 0), (-1, 0, 0), (0, 256, 0), (0, 0, 2)):
            with self.assertRaises(ValueError):
                dco.code_levels(*args)

    def test_sweep_holds_each_row_boundary_and_its_overlap_points(self):
        codes = set(dco.SWEEP)
        for n in (0, 7, 15, 23, 31):
            self.assertTrue({(n, 0, 0), (n, dco.FINE_MAX, 0), (n + 1, 0, 0)} <= codes, n)
        self.assertEqual(dco.SWEEP[0], (dco.UNITS, dco.FINE_MAX, 1))

    def test_windows_hold_seven_sixths_of_a_period(self):
        for corner in ("tt", "ss", "ff"):
            for n, fine, dith, settle, length in dco.sweep_plan(corner):
                self.assertGreaterEqual((length - settle) * dco.f_estimate_ghz(n, fine + dith, corner), 7 / 6)


class IcTest(unittest.TestCase):
    def test_kick_names_the_instance_and_holds_one_phase_low(self):
        self.assertEqual(dco.ic_lines("xdco"), [".ic v(xdco.a)=0"])
        self.assertEqual(dco.ic_lines("x1.xd"), [".ic v(x1.xd.a)=0"])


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
        seg = dco.segment_measures(self.t, [self.ck], self.i, self.vd, 0.35, self.plan, [0.0, 2.0])
        self.assertAlmostEqual(seg[0]["f_ghz"], 2.0, places=3)
        self.assertAlmostEqual(seg[1]["f_ghz"], 5.0, places=3)
        self.assertAlmostEqual(seg[1]["i_a"], 3e-3, places=6)
        self.assertAlmostEqual(seg[0]["vdco"], 0.69, places=4)

    def test_three_phases_need_seven_sixths_of_a_period(self):
        # 2 GHz ring phases 120 degrees apart; a window of 1.2 periods, at any phase of the ring
        for t0 in np.arange(0.0, 0.5e-9, 0.04e-9):
            phases = [square(self.t, 2.0e9, t0=t0 + k * 0.5e-9 / 3) for k in range(3)]
            seg = dco.segment_measures(self.t, phases, self.i, self.vd, 0.35, [(0, 0, 0, 0.3, 0.9)], [0.0])
            self.assertAlmostEqual(seg[0]["f_ghz"], 2.0, places=3)
        with self.assertRaises(ValueError):       # one phase alone misses a whole period somewhere
            for t0 in np.arange(0.0, 0.5e-9, 0.04e-9):
                dco.segment_measures(self.t, [square(self.t, 2.0e9, t0=t0)], self.i, self.vd, 0.35,
                                     [(0, 0, 0, 0.3, 0.9)], [0.0])

    def test_window_with_no_whole_period_fails(self):
        plan = [(0, 0, 0, 0.3, 0.5)]        # 0.2 ns after settling: under half a 2 GHz period
        with self.assertRaises(ValueError):
            dco.segment_measures(self.t, [self.ck], self.i, self.vd, 0.35, plan, [0.0])

    def test_flat_waveform_fails(self):
        with self.assertRaises(ValueError):
            dco.segment_measures(self.t, [np.zeros_like(self.t)] * 3, self.i, self.vd, 0.35, self.plan, [0.0, 2.0])


class FitTest(unittest.TestCase):
    P = {"f0": 2.0, "k1": 300.0, "k2": -2000.0, "k3": 10000.0, "kf": 3.5}

    def points(self):
        return [(n, m, dco.model_f_ghz(self.P, n, m)) for n, m, _ in dco.SWEEP
                for m in ([m] if (n, m) != (32, 255) else [256])]

    def test_recovers_known_parameters(self):
        p = dco.fit_model(self.points())
        for key, value in self.P.items():
            self.assertAlmostEqual(p[key], value, delta=abs(value) * 1e-6 + 1e-6, msg=key)
        self.assertLess(p["rms_mhz"], 1e-6)

    def test_sign_of_fine_gain(self):
        pts = [(n, m, f - 2 * 0.0035 * m) for n, m, f in self.points()]   # kf = 3.5 - 7.0 = -3.5 MHz
        self.assertAlmostEqual(dco.fit_model(pts)["kf"], -3.5, places=6)

    def test_too_few_or_garbled_points_fail(self):
        with self.assertRaises(ValueError):
            dco.fit_model([(0, 0, 2.0), (1, 0, 2.1), (2, 255, 2.4)])
        with self.assertRaises(ValueError):
            dco.fit_model([(0, 0, 2.0), (1, 0, float("nan")), (2, 0, 2.2), (3, 255, 2.5)])
        with self.assertRaises(ValueError):       # one fine code only: kf unknown
            dco.fit_model([(0, 0, 2.0), (1, 0, 2.1), (2, 0, 2.2), (3, 0, 2.3)])


class PresetTest(unittest.TestCase):
    def seg(self, f0, kf):
        return [{"n": n, "fine": m, "dith": d, "f_ghz": f0(n) + kf(n) * 1e-3 * (m + d)} for n, m, d in dco.SWEEP]

    def test_local_law_follows_a_fine_gain_that_moves_along_the_range(self):
        f0 = lambda n: 2.0 + 0.3 * n - 0.002 * n * n            # noqa: E731
        kf = lambda n: 2.4 + 0.1 * min(n, 15) - 0.01 * max(n - 15, 0)  # noqa: E731  (1.6 x by n = 15)
        g0, gk = dco.local_law(self.seg(f0, kf))
        for n in (0, 7, 15, 23, 31):
            self.assertAlmostEqual(gk(n), kf(n), places=6)
        self.assertAlmostEqual(g0(12), f0(12), places=6)
        n, m = dco.preset(g0, gk, 6.0)
        self.assertTrue(64 <= m <= 191)
        self.assertLess(abs(f0(n) + kf(n) * 1e-3 * m - 6.0) * 1e3, 25)   # within a few LSB

    def test_preset_prefers_the_code_nearest_mid_window(self):
        f0 = lambda n: 5.0 + 0.25 * n                           # noqa: E731
        kf = lambda n: 2.0                                       # noqa: E731
        # n = 3: 5.75 GHz + 125 LSB (3 off mid); n = 2: 5.5 GHz + 250 (outside); n = 4: 6.0 + 0
        self.assertEqual(dco.preset(f0, kf, 6.0), (3, 125))

    def test_preset_outside_the_range_or_with_a_bad_gain_fails(self):
        with self.assertRaises(ValueError):
            dco.preset(lambda n: 2.0 + 0.25 * n, lambda n: 3.0, 30.0)
        with self.assertRaises(ValueError):
            dco.preset(lambda n: 2.0 + 0.25 * n, lambda n: -3.0, 6.0)

    def test_local_law_needs_fine_steps_at_two_codes(self):
        seg = [{"n": n, "fine": 0, "dith": 0, "f_ghz": 2 + 0.2 * n} for n in (0, 8, 16, 24)]
        seg.append({"n": 0, "fine": 255, "dith": 0, "f_ghz": 2.5})
        with self.assertRaises(ValueError):
            dco.local_law(seg)


class OverlapTest(unittest.TestCase):
    def seg(self, table):
        return [{"n": n, "fine": m, "dith": 0, "f_ghz": f} for (n, m), f in table.items()]

    def test_least_ratio_in_both_orders(self):
        a = {(0, 0): 2.00, (0, 255): 2.60, (1, 0): 2.30,      # 600 / 300 = 2.0
             (15, 0): 6.00, (15, 255): 6.90, (16, 0): 6.30}   # 900 / 300 = 3.0
        r = dco.overlap_ratios(self.seg(a))
        self.assertAlmostEqual(r[0], 2.0, places=6)
        self.assertAlmostEqual(r[15], 3.0, places=6)
        self.assertAlmostEqual(min(r.values()), 2.0, places=6)
        b = dict(reversed(list(a.items())))
        b[(1, 0)], b[(16, 0)] = 2.20, 6.60                    # now 3.0 at n = 0 and 1.5 at n = 15
        r = dco.overlap_ratios(self.seg(b))
        self.assertAlmostEqual(min(r.values()), 1.5, places=6)
        self.assertAlmostEqual(r[0], 3.0, places=6)

    def test_falling_step_fails(self):
        with self.assertRaises(ValueError):
            dco.overlap_ratios(self.seg({(0, 0): 2.0, (0, 255): 2.2, (1, 0): 1.99}))

    def test_missing_points_fail(self):
        with self.assertRaises(ValueError):
            dco.overlap_ratios(self.seg({(0, 0): 2.0, (1, 0): 2.1}))


class ShapeTest(unittest.TestCase):
    """The fine row's shape (runs dco_shape): g, the local gain and the largest departure."""

    def test_known_answer(self):
        # a row of 1.2 GHz whose first 128 codes give 60 % of it: g 0.6 at 128, local gain 5.625 MHz
        # a code below and 3.78 above; its largest departure 0.6 - 128/255 = 0.098 at 128
        m = dco.SHAPE_FINES
        f = [3e9 + 1.2e9 * (0.6 * k / 128 if k <= 128 else 0.6 + 0.4 * (k - 128) / 127) for k in m]
        g, (lo, hi), local, inl = dco.shape_of(m, f)
        self.assertAlmostEqual(g[4], 0.6, places=12)
        self.assertAlmostEqual(lo, 3e9)
        self.assertAlmostEqual(hi, 4.2e9)
        self.assertAlmostEqual(local[0], 1.2e9 * 0.6 / 128, delta=1)
        self.assertAlmostEqual(local[-1], 1.2e9 * 0.4 / 127, delta=1)
        self.assertAlmostEqual(inl, 0.6 - 128 / 255, places=12)
        # a linear row: no departure
        self.assertAlmostEqual(dco.shape_of(m, [3e9 + 4e6 * k for k in m])[3], 0, places=12)

    def test_figures_pick_the_worst_code_in_both_orders(self):
        a = {"n": 0, "fines": [0, 128, 255], "g": [0, 0.6, 1], "local_hz": [5e6, 4e6], "inl": 0.098, "cpu": 1.0}
        b = {"n": 9, "fines": [0, 128, 255], "g": [0, 0.55, 1], "local_hz": [4e6, 3e6], "inl": 0.048, "cpu": 2.0}
        for shapes in ([a, b], [b, a]):
            fig = dco.shape_figures(shapes)
            self.assertEqual(fig["fine_shape_inl"], 0.098)
            self.assertEqual(fig["fine_shape_n0_g128"], 0.6)
            self.assertEqual(fig["fine_shape_n9_kf_hi_mhz"], 3.0)
            self.assertEqual(fig["sec_shape"], 3.0)

    def test_garbled_input_fails(self):
        m = dco.SHAPE_FINES
        f = [3e9 + 4e6 * k for k in m]
        for mm, ff in ((m, f[:-1]), (m, f[::-1]), (m[::-1], f), (m, [f[0]] * len(m)), (m, f[:4] + [float("nan")] + f[5:]),
                       ((1,) + tuple(m[1:]), f), ((), ())):
            with self.assertRaises(ValueError):
                dco.shape_of(mm, ff)
        with self.assertRaises(ValueError):
            dco.shape_figures([])
        with self.assertRaises(ValueError):
            dco.shape_plan(33, "tt")
        with self.assertRaises(ValueError):
            dco.shape_plan(5, "tt", (0, 128, 64, 255))

    def test_codes_of_3_and_6_ghz(self):
        # f0 = 2 + 0.25 n GHz, K_f 4 MHz: fine 128 adds 0.512 GHz; 3 GHz nearest at n = 2 (3.012),
        # 6 GHz at n = 14 (6.012); at the bottom a frequency below the range takes code 0
        f0, kf = (lambda n: 2.0 + 0.25 * n), (lambda n: 4.0)
        self.assertEqual(dco.shape_code(f0, kf, 3.0), 2)
        self.assertEqual(dco.shape_code(f0, kf, 6.0), 14)
        self.assertEqual(dco.shape_code(f0, kf, 1.0), 0)
        plan = dco.shape_plan(2, "tt")
        self.assertEqual([p[1] for p in plan], list(dco.SHAPE_FINES))
        self.assertEqual(plan[0][3], dco.SETTLE_START_NS)


if __name__ == "__main__":
    unittest.main()
