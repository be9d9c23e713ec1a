"""Divider bench measurements: div edge times -> counts, the restart error, the worst value."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402

T = 1 / 9.5e9  # ck period


class Counts(unittest.TestCase):
    def test_known_counts(self):
        # edges at 0, 24 T, 48 T, then 47 T later (one short count), with 3 ps of edge noise
        e = np.array([0, 24, 48, 95]) * T + np.array([0.0, 3e-12, -2e-12, 1e-12])
        self.assertEqual(divider.counts(e, T), [24, 24, 47])

    def test_off_by_one_is_seen(self):
        self.assertEqual(divider.counts(np.array([0, 23]) * T, T), [23])
        self.assertNotEqual(divider.counts(np.array([0, 23]) * T, T), [24])

    def test_factor_of_two(self):
        # the same edges read against twice the period give half the count
        e = np.array([0, 24, 48]) * T
        self.assertEqual(divider.counts(e, 2 * T), [12, 12])

    def test_window(self):
        e = np.array([0, 12, 24, 40, 56]) * T
        self.assertEqual(divider.counts(e, T, t_from=23.5 * T, t_to=60 * T), [16, 16])

    def test_garbled_interval_fails(self):
        with self.assertRaises(ValueError):
            divider.counts(np.array([0, 24.5]) * T, T)

    def test_too_few_edges_fail(self):
        with self.assertRaises(ValueError):
            divider.counts(np.array([5 * T]), T)
        with self.assertRaises(ValueError):
            divider.counts(np.array([]), T)

    def test_decreasing_edges_fail(self):
        with self.assertRaises(ValueError):
            divider.counts(np.array([24, 0]) * T, T)

    def test_bad_period_fails(self):
        with self.assertRaises(ValueError):
            divider.counts(np.array([0, 24]) * T, 0.0)


class RestartError(unittest.TestCase):
    REF = np.array([0.2e-9, 0.8e-9, 4.8e-9])   # ref rising edges; restart falls at 0.52 ns

    def test_late_edge_is_positive(self):
        err, ref1 = divider.restart_error(self.REF, 0.52e-9, [4.83e-9])
        self.assertAlmostEqual(ref1, 4.8e-9)
        self.assertAlmostEqual(err, 30e-12)

    def test_early_edge_is_negative(self):
        err, _ = divider.restart_error(self.REF, 0.52e-9, [4.75e-9, 8.75e-9])
        self.assertAlmostEqual(err, -50e-12)

    def test_edges_before_the_release_are_ignored(self):
        # a div edge between restart's fall and ref0 is the old count, not the first one
        err, _ = divider.restart_error(self.REF, 0.52e-9, [0.6e-9, 4.81e-9])
        self.assertAlmostEqual(err, 10e-12)

    def test_release_edge_is_the_one_after_restart(self):
        # with restart falling before the first edge, ref0 is that first edge: a different answer
        err, ref1 = divider.restart_error(self.REF, 0.1e-9, [4.81e-9])
        self.assertAlmostEqual(ref1, 0.8e-9)
        self.assertAlmostEqual(err, 4.01e-9)

    def test_missing_inputs_fail(self):
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF, 0.52e-9, [])
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF[:2], 0.52e-9, [4.8e-9])
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF, 0.52e-9, [0.3e-9])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(divider.worst_signed([-30.0, 20.0]), -30.0)
        self.assertEqual(divider.worst_signed([20.0, -30.0]), -30.0)
        self.assertEqual(divider.worst_signed([-20.0, 30.0]), 30.0)
        self.assertEqual(divider.worst_signed([30.0, -20.0]), 30.0)

    def test_empty_or_nan_fails(self):
        with self.assertRaises(ValueError):
            divider.worst_signed([])
        with self.assertRaises(ValueError):
            divider.worst_signed([1.0, float("nan")])


class Delay(unittest.TestCase):
    def test_latest_source_edge(self):
        ck = np.arange(10) * T
        d = divider.delay_after(ck, [3 * T + 20e-12, 7 * T + 25e-12], T)
        np.testing.assert_allclose(d, [20e-12, 25e-12])

    def test_no_source_before_fails(self):
        with self.assertRaises(ValueError):
            divider.delay_after([1e-9], [0.5e-9], T)
        with self.assertRaises(ValueError):
            divider.delay_after([0.0], [5 * T], T)
        with self.assertRaises(ValueError):
            divider.delay_after([0.0], [], T)


if __name__ == "__main__":
    unittest.main()
