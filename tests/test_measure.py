"""Tests of benches/measure.py on signals with a known answer, bad inputs and both orders."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402

F_OUT = 6e9
F_REF = 250e6


def pm_clock(amp_rad, n_edges=2400, f_out=F_OUT, f_ref=F_REF, phase0=0.3, t0=1e-9):
    """Rising edges of a clock at f_out whose phase is modulated by amp_rad sin(2 pi f_ref t).

    Edge k is where 2 pi f_out t + amp sin(2 pi f_ref t + phase0) = 2 pi k; solved by fixed point.
    """
    k = np.arange(n_edges)
    t = k / f_out
    for _ in range(20):
        t = (2 * math.pi * k - amp_rad * np.sin(2 * math.pi * f_ref * t + phase0)) / (2 * math.pi * f_out)
    return t0 + t


class ReadWrdata(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = Path(self.dir.name)

    def tearDown(self):
        self.dir.cleanup()

    def write(self, name, text):
        p = self.path / name
        p.write_text(text)
        return p

    def test_pairs_read(self):
        p = self.write("a.txt", " 0.0 1.0 0.0 5.0\n 1e-12 2.0 1e-12 6.0\n 2e-12 3.0 2e-12 7.0\n")
        d = m.read_wrdata(p, ["v(a)", "v(b)"])
        self.assertTrue(np.array_equal(d["time"], [0.0, 1e-12, 2e-12]))
        self.assertTrue(np.array_equal(d["v(a)"], [1.0, 2.0, 3.0]))
        self.assertTrue(np.array_equal(d["v(b)"], [5.0, 6.0, 7.0]))

    def test_single_scale_read(self):
        p = self.write("s.txt", "0 1 5\n1 2 6\n")
        d = m.read_wrdata(p, ["a", "b"], single_scale=True)
        self.assertTrue(np.array_equal(d["b"], [5.0, 6.0]))
        with self.assertRaises(ValueError):
            m.read_wrdata(p, ["a", "b"])

    def test_missing_file_raises(self):
        with self.assertRaises(ValueError):
            m.read_wrdata(self.path / "none.txt", ["a"])

    def test_empty_file_raises(self):
        with self.assertRaises(ValueError):
            m.read_wrdata(self.write("e.txt", "\n\n"), ["a"])

    def test_missing_column_raises(self):
        p = self.write("c.txt", "0 1 0\n1 2 1\n")
        with self.assertRaises(ValueError):
            m.read_wrdata(p, ["a", "b"])

    def test_ragged_row_raises(self):
        p = self.write("r.txt", "0 1 0 5\n1 2 1\n")
        with self.assertRaises(ValueError):
            m.read_wrdata(p, ["a", "b"])

    def test_non_numeric_raises(self):
        p = self.write("n.txt", "0 1\n1 nan-ish\n")
        with self.assertRaises(ValueError):
            m.read_wrdata(p, ["a"])

    def test_nan_raises(self):
        p = self.write("nan.txt", "0 1\n1 nan\n")
        with self.assertRaises(ValueError):
            m.read_wrdata(p, ["a"])

    def test_scale_columns_that_differ_raise(self):
        p = self.write("d.txt", "0 1 0 5\n1 2 2 6\n")
        with self.assertRaises(ValueError):
            m.read_wrdata(p, ["a", "b"])

    def test_time_going_back_raises_unless_allowed(self):
        p = self.write("b.txt", "0 1\n-1 2\n")
        with self.assertRaises(ValueError):
            m.read_wrdata(p, ["a"])
        self.assertEqual(len(m.read_wrdata(p, ["a"], increasing=False)["a"]), 2)


class Edges(unittest.TestCase):
    def test_linear_interpolation(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        v = np.array([0.0, 0.2, 1.0, 0.6, 0.0])
        self.assertTrue(np.allclose(m.edges(t, v, 0.5), [1.375]))
        self.assertTrue(np.allclose(m.edges(t, v, 0.5, rising=False), [3.1666666667]))

    def test_rising_and_falling_differ_on_asymmetric_wave(self):
        # sawtooth: slow rise over 0.9 of the period, fast fall
        t = np.linspace(0, 10, 100001)
        v = (t % 1.0) / 0.9
        v[(t % 1.0) > 0.9] = 1 - ((t[(t % 1.0) > 0.9] % 1.0) - 0.9) / 0.1
        r = m.edges(t, v, 0.5)
        f = m.edges(t, v, 0.5, rising=False)
        self.assertAlmostEqual(r[0], 0.45, places=3)
        self.assertAlmostEqual(f[0], 0.95, places=3)
        self.assertAlmostEqual(m.duty_cycle(r, f), 0.5, places=3)
        self.assertEqual(len(r), 10)

    def test_duty_cycle_known_and_garbled(self):
        r = np.arange(6) * 1.0
        self.assertAlmostEqual(m.duty_cycle(r, r + 0.3), 0.3)
        self.assertAlmostEqual(m.duty_cycle(r, r + 0.7), 0.7)
        with self.assertRaises(ValueError):
            m.duty_cycle(r, np.sort(np.r_[r + 0.3, r + 0.6]))   # two falls in a period

    def test_garbled_input_raises(self):
        with self.assertRaises(ValueError):
            m.edges([0, 1, 2], [0, 1], 0.5)
        with self.assertRaises(ValueError):
            m.edges([0, 1, 2], [0, float("nan"), 1], 0.5)


class Frequency(unittest.TestCase):
    def test_known_period(self):
        e = 1e-9 + np.arange(100) / F_OUT
        self.assertAlmostEqual(m.frequency(e) / F_OUT, 1.0, places=9)

    def test_sine_edges_give_its_frequency(self):
        t = np.arange(0, 5e-9, 1e-12)
        v = 0.35 + 0.35 * np.sin(2 * math.pi * 3e9 * t)
        self.assertAlmostEqual(m.frequency(m.edges(t, v, 0.35)) / 3e9, 1.0, places=4)

    def test_too_few_edges_raises(self):
        with self.assertRaises(ValueError):
            m.frequency([1e-9])

    def test_period_jitter(self):
        e = np.r_[0.0, np.cumsum(np.tile([100e-12, 110e-12], 10))]
        self.assertAlmostEqual(m.period_jitter_rms(e) / 5e-12, 1.0, places=9)


class Transitions(unittest.TestCase):
    # trapezoid clock: 20 ps linear rise, 40 ps linear fall, 200 ps period
    t = np.arange(0, 1e-9, 0.1e-12)

    def wave(self):
        x = self.t % 200e-12
        v = np.clip(x / 20e-12, 0, 1)
        down = x >= 100e-12
        v[down] = np.clip(1 - (x[down] - 100e-12) / 40e-12, 0, 1)
        return v

    def test_rise_and_fall_times(self):
        v = self.wave()
        rise = m.transition_times(self.t, v, 0.1, 0.9)
        fall = m.transition_times(self.t, v, 0.9, 0.1)
        self.assertTrue(np.allclose(rise, 16e-12, atol=0.05e-12))
        self.assertTrue(np.allclose(fall, 32e-12, atol=0.05e-12))

    def test_slow_transition_raises(self):
        with self.assertRaises(ValueError):
            m.transition_times(self.t, self.wave(), 0.9, 0.1, max_s=20e-12)

    def test_equal_levels_raise(self):
        with self.assertRaises(ValueError):
            m.transition_times(self.t, self.wave(), 0.5, 0.5)

    def test_edge_delays(self):
        src = np.arange(5) * 1e-9
        self.assertTrue(np.allclose(m.edge_delays(src, src + 30e-12, 0.5e-9), 30e-12))
        # the other order: each destination edge precedes its source, so the next one is late
        with self.assertRaises(ValueError):
            m.edge_delays(src + 30e-12, src, 0.5e-9)


class PhaseError(unittest.TestCase):
    ref = np.arange(20) * 4e-9

    def test_late_divider_is_positive(self):
        err = m.phase_error(self.ref, self.ref + 30e-12)
        self.assertTrue(np.allclose(err, 30e-12))

    def test_swapped_order_gives_opposite_sign(self):
        err = m.phase_error(self.ref + 30e-12, self.ref)
        self.assertTrue(np.allclose(err, -30e-12))

    def test_unequal_errors_each_edge(self):
        d = np.linspace(-100e-12, 100e-12, len(self.ref))
        self.assertTrue(np.allclose(m.phase_error(self.ref, self.ref + d), d))

    def test_ambiguous_pair_raises(self):
        div = self.ref.copy()
        div[10:] += 2.5e-9          # more than half a reference period: a slip, not a phase error
        with self.assertRaises(ValueError):
            m.phase_error(self.ref, div)

    def test_divider_at_twice_the_rate_raises(self):
        div = np.arange(40) * 2e-9 + 10e-12
        with self.assertRaises(ValueError):
            m.phase_error(self.ref, div)

    def test_missing_divided_edge_raises(self):
        div = np.delete(self.ref + 10e-12, 9)
        with self.assertRaises(ValueError):
            m.phase_error(self.ref, div)

    def test_reference_edges_outside_the_divided_record_are_left_out(self):
        err = m.phase_error(self.ref, self.ref[5:12] + 10e-12)
        self.assertEqual(len(err), 7)


class Locked(unittest.TestCase):
    def test_early_entry(self):
        e = np.r_[np.full(5, 50e-12), np.full(100, 1e-12)]
        self.assertEqual(m.locked(e, 4e-12, 64), (True, 5))

    def test_late_entry_not_held_long_enough(self):
        e = np.r_[np.full(60, 50e-12), np.full(40, 1e-12)]
        self.assertEqual(m.locked(e, 4e-12, 64), (False, None))

    def test_leaves_band_then_returns_counts_the_last_entry(self):
        e = np.r_[np.full(5, 50e-12), np.full(20, 1e-12), [-9e-12], np.full(80, 2e-12)]
        self.assertEqual(m.locked(e, 4e-12, 64), (True, 26))

    def test_excursion_early_and_late(self):
        # the same samples in both orders: one excursion early locks, the same excursion late does not
        early = np.r_[np.full(3, 1e-12), [30e-12], np.full(96, 1e-12)]
        late = early[::-1]
        self.assertEqual(m.locked(early, 4e-12, 64), (True, 4))
        self.assertEqual(m.locked(late, 4e-12, 64), (False, None))

    def test_ends_outside(self):
        e = np.r_[np.full(100, 1e-12), [20e-12]]
        self.assertEqual(m.locked(e, 4e-12, 64), (False, None))

    def test_bad_input_raises(self):
        with self.assertRaises(ValueError):
            m.locked([], 4e-12, 64)
        with self.assertRaises(ValueError):
            m.locked([0.0, float("nan")], 4e-12, 1)

    def test_static_phase(self):
        e = np.r_[np.full(10, 80e-12), np.full(50, 7e-12)]
        self.assertAlmostEqual(m.static_phase_ps(e, 10), 7.0)
        with self.assertRaises(ValueError):
            m.static_phase_ps(e, None)


class StepResponse(unittest.TestCase):
    def second_order(self, zeta, wn=2 * math.pi * 10e6):
        t = np.linspace(0, 2e-6, 20001)
        wd = wn * math.sqrt(1 - zeta ** 2)
        y = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
        return t, y, wn

    def test_known_overshoot(self):
        for zeta in (0.3, 0.7):
            t, y, _ = self.second_order(zeta)
            _, os_ = m.step_response(t, y, 0.0, 0.0, 1.0, 0.02)
            expect = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
            self.assertAlmostEqual(os_, expect, places=3)

    def test_negative_step_has_the_same_overshoot(self):
        t, y, _ = self.second_order(0.5)
        s1, o1 = m.step_response(t, y, 0.0, 0.0, 1.0, 0.02)
        s2, o2 = m.step_response(t, -2 * y, 0.0, 0.0, -2.0, 0.02)
        self.assertAlmostEqual(o1, o2, places=9)
        self.assertAlmostEqual(s1, s2, places=15)

    def test_settling_time_against_envelope(self):
        # first-order: y = 1 - exp(-t/tau) enters a 2 % band at tau ln 50
        tau = 20e-9
        t = np.linspace(0, 1e-6, 100001)
        s, o = m.step_response(t, 1 - np.exp(-t / tau), 0.0, 0.0, 1.0, 0.02)
        self.assertAlmostEqual(s / (tau * math.log(50)), 1.0, places=3)
        self.assertEqual(o, 0.0)

    def test_not_settled_raises(self):
        t = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(ValueError):
            m.step_response(t, t / 1e-6 * 0.5, 0.0, 0.0, 1.0, 0.02)


class Spur(unittest.TestCase):
    def test_known_spur(self):
        self.assertAlmostEqual(m.spur_dbc(pm_clock(0.01), F_OUT, F_REF), 20 * math.log10(0.005), delta=0.2)
        self.assertAlmostEqual(m.spur_dbc(pm_clock(0.01), F_OUT, F_REF), -46.0, delta=0.2)

    def test_double_amplitude_is_six_db_more(self):
        a = m.spur_dbc(pm_clock(0.01), F_OUT, F_REF)
        b = m.spur_dbc(pm_clock(0.02), F_OUT, F_REF)
        self.assertAlmostEqual(b - a, 6.02, delta=0.05)

    def test_clean_clock_with_frequency_offset_is_far_down(self):
        e = 2e-9 + np.arange(2400) / (F_OUT * 1.0003)
        self.assertLess(m.spur_dbc(e, F_OUT, F_REF), -150)

    def test_tone_off_the_reference_is_not_counted(self):
        # a tone at 3 f_ref / 2 over a whole number of its periods leaves the f_ref bin empty
        self.assertLess(m.spur_dbc(pm_clock(0.01, f_ref=1.5 * F_REF), F_OUT, F_REF), -80)

    def test_short_record_raises(self):
        with self.assertRaises(ValueError):
            m.spur_dbc(pm_clock(0.01, n_edges=40), F_OUT, F_REF)

    def test_slow_correction_taken_out_by_the_drift_order(self):
        # a loop's correction: the phase moving 10 ps over the record as a parabola (about 8
        # reference periods); order 1 reads it as a -53 dBc spur on a clean clock, order 3 takes it
        # out, and with a 0.01 rad tone at f_ref order 3 reads the tone (-46.0 dBc)
        clean = 1e-9 + np.arange(200) / F_OUT
        e = pm_clock(0.01, n_edges=200)
        for x in (clean, e):
            x += 10e-12 * ((x - x[0]) / (x[-1] - x[0])) ** 2
        self.assertGreater(m.spur_dbc(clean, F_OUT, F_REF, drift_order=1), -55.0)
        self.assertLess(m.spur_dbc(clean, F_OUT, F_REF, drift_order=3), -150.0)
        self.assertAlmostEqual(m.spur_dbc(e, F_OUT, F_REF, drift_order=3), -46.0, delta=0.3)
        with self.assertRaises(ValueError):
            m.spur_dbc(e, F_OUT, F_REF, drift_order=5)

    def test_garbled_raises(self):
        e = pm_clock(0.01)
        e[7] = float("nan")
        with self.assertRaises(ValueError):
            m.spur_dbc(e, F_OUT, F_REF)


if __name__ == "__main__":
    unittest.main()


class CountsBetweenTest(unittest.TestCase):
    def test_known_count(self):
        ck = np.arange(200) * 1 / 6e9 + 1e-12
        div = ck[[10, 34, 58, 82]] + 20e-12     # every 24th clock edge, 20 ps after it
        self.assertEqual(m.counts_between(div, ck), [24, 24, 24])

    def test_unequal_counts_both_orders(self):
        ck = np.arange(100) * 1e-10
        div = ck[[5, 17, 41]] + 1e-12
        self.assertEqual(m.counts_between(div, ck), [12, 24])
        div = ck[[5, 29, 41]] + 1e-12
        self.assertEqual(m.counts_between(div, ck), [24, 12])

    def test_bad_input(self):
        ck = np.arange(100) * 1e-10
        with self.assertRaises(ValueError):
            m.counts_between([1e-9], ck)
        with self.assertRaises(ValueError):
            m.counts_between([2e-9, 1e-9], ck)
        with self.assertRaises(ValueError):
            m.counts_between([1e-9, 20e-9], ck)
