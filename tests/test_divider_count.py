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
    REF = np.array([0.2e-9, 0.8e-9, 1.9e-9])   # ref rising edges; restart falls at 0.52 ns
    N, TCK = 16, 0.25e-9                       # ref0 = 0.8 ns, so div should meet 0.8 + 4 = 4.8 ns

    def test_late_edge_is_positive(self):
        err, ref0 = divider.restart_error(self.REF, 0.52e-9, [4.83e-9], self.N, self.TCK)
        self.assertAlmostEqual(ref0, 0.8e-9)
        self.assertAlmostEqual(err, 30e-12)

    def test_early_edge_is_negative(self):
        err, _ = divider.restart_error(self.REF, 0.52e-9, [4.75e-9, 8.75e-9], self.N, self.TCK)
        self.assertAlmostEqual(err, -50e-12)

    def test_n_and_period_set_the_target(self):
        # the same edge against N = 24 at 6 GHz: ref0 + 24 / 6 GHz = 4.8 ns again; against N = 12 at
        # 3 GHz also 4.8 ns; against N = 12 at the 4 GHz period, 3.8 ns: a whole 1 ns late, refused
        err, _ = divider.restart_error(self.REF, 0.52e-9, [4.81e-9], 24, 1 / 6e9)
        self.assertAlmostEqual(err, 10e-12)
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF, 0.52e-9, [4.81e-9], 12, self.TCK)

    def test_edges_before_the_release_are_ignored(self):
        # a div edge between restart's fall and ref0 is the old count, not the first one
        err, _ = divider.restart_error(self.REF, 0.52e-9, [0.6e-9, 4.81e-9], self.N, self.TCK)
        self.assertAlmostEqual(err, 10e-12)

    def test_release_edge_is_the_one_after_restart(self):
        # with restart falling before the first edge, ref0 is that first edge: 4.2 ns is its target
        err, ref0 = divider.restart_error(self.REF, 0.1e-9, [4.21e-9], self.N, self.TCK)
        self.assertAlmostEqual(ref0, 0.2e-9)
        self.assertAlmostEqual(err, 10e-12)

    def test_wrong_first_count_fails(self):
        # three ck periods late: a first count of N + 2, not a window error
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF, 0.52e-9, [4.8e-9 + 3 * self.TCK], self.N, self.TCK)

    def test_missing_inputs_fail(self):
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF, 0.52e-9, [], self.N, self.TCK)
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF[:1], 0.52e-9, [4.8e-9], self.N, self.TCK)
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF, 0.52e-9, [0.3e-9], self.N, self.TCK)
        with self.assertRaises(ValueError):
            divider.restart_error(self.REF, 0.52e-9, [4.8e-9], self.N, 0.0)


class TakingEdge(unittest.TestCase):
    CK = 0.1e-9 + np.arange(40) * 0.25e-9      # ck rises
    CKF = CK + 0.125e-9                        # ck falls, half a period later

    def test_rising_edge_took_it(self):
        # taken by rise 3; div retimed by the fall N - 1/2 periods later (fall 3 + 15), 20 ps after it
        div_first = self.CKF[18] + 20e-12
        self.assertEqual(divider.taking_edge(self.CK, self.CKF, div_first, 16), (self.CK[3], "rise"))

    def test_falling_edge_took_it(self):
        # taken by fall 3; div retimed by the rise N - 1/2 periods later (rise 4 + 15)
        div_first = self.CK[19] + 20e-12
        self.assertEqual(divider.taking_edge(self.CK, self.CKF, div_first, 16), (self.CKF[3], "fall"))

    def test_count_moves_the_answer_by_half_periods(self):
        div_first = self.CKF[18] + 20e-12
        self.assertEqual(divider.taking_edge(self.CK, self.CKF, div_first, 17), (self.CK[2], "rise"))
        self.assertEqual(divider.taking_edge(self.CK, self.CKF, div_first, 15), (self.CK[4], "rise"))

    def test_swapped_polarities_swap_the_answer(self):
        div_first = self.CKF[18] + 20e-12
        self.assertEqual(divider.taking_edge(self.CKF - 0.25e-9, self.CK, div_first, 16)[1], "fall")

    def test_too_few_edges_fail(self):
        with self.assertRaises(ValueError):
            divider.taking_edge(self.CK, self.CKF, self.CK[5] + 20e-12, 16)
        with self.assertRaises(ValueError):
            divider.taking_edge([], [], 1e-9, 16)


class PlannedEdge(unittest.TestCase):
    CK = 0.1e-9 + np.arange(10) * 0.25e-9
    CKF = CK + 0.125e-9

    def test_taken_is_the_first_edge_of_its_polarity(self):
        self.assertEqual(divider.planned_edge(self.CK, self.CKF, 0.34e-9, "rise", "taken"), (self.CK[1], "rise"))
        self.assertEqual(divider.planned_edge(self.CK, self.CKF, 0.34e-9, "fall", "taken"), (self.CKF[1], "fall"))

    def test_missed_is_the_next_edge_of_the_other(self):
        self.assertEqual(divider.planned_edge(self.CK, self.CKF, 0.34e-9, "rise", "missed"), (self.CKF[1], "fall"))
        self.assertEqual(divider.planned_edge(self.CK, self.CKF, 0.34e-9, "fall", "missed"), (self.CK[2], "rise"))

    def test_no_edge_fails(self):
        with self.assertRaises(ValueError):
            divider.planned_edge(self.CK, self.CKF, 3e-9, "rise", "taken")
        with self.assertRaises(ValueError):
            divider.planned_edge(self.CK, self.CKF[:1], 0.34e-9, "rise", "missed")


class Widths(unittest.TestCase):
    def test_known_widths(self):
        np.testing.assert_allclose(divider.widths([1e-9, 3e-9], [0.5e-9, 1.2e-9, 3.3e-9]), [0.2e-9, 0.3e-9])

    def test_missing_fall_fails(self):
        with self.assertRaises(ValueError):
            divider.widths([1e-9, 3e-9], [1.2e-9])
        with self.assertRaises(ValueError):
            divider.widths([], [1.2e-9])


class MeanBetween(unittest.TestCase):
    def test_known_average(self):
        # a ramp 0 -> 1 over 0..1 ns, then flat at 1: mean over 0..2 ns is 0.75, over 0.5..1 ns 0.75
        t = np.array([0, 1e-9, 2e-9])
        y = np.array([0.0, 1.0, 1.0])
        self.assertAlmostEqual(divider.mean_between(t, y, 0, 2e-9), 0.75)
        self.assertAlmostEqual(divider.mean_between(t, y, 0.5e-9, 1e-9), 0.75)
        self.assertAlmostEqual(divider.mean_between(t, -y, 0, 1e-9), -0.5)

    def test_bad_window_fails(self):
        t = np.array([0, 1e-9])
        with self.assertRaises(ValueError):
            divider.mean_between(t, [0, 1], 0.5e-9, 0.5e-9)
        with self.assertRaises(ValueError):
            divider.mean_between(t, [0, 1], 0, 2e-9)


class HeldState(unittest.TestCase):
    def test_loads_follow_n(self):
        # N - 2 in the pending-swallow bits: cell 1 q2 = p0 (q2b = x1.q2b), cell 2 q2 = not p1,
        # cell 3 q2 = p2 xnor p1, cell 4 q1 = not (p3 or p2 or p1)
        s16 = divider.held_state(16)           # 10000
        self.assertEqual((s16["x1.q2b"], s16["x2.q2b"], s16["x3.q2b"], s16["o4"]), (1, 0, 0, 1))
        s23 = divider.held_state(23)           # 10111
        self.assertEqual((s23["x1.q2b"], s23["x2.q2b"], s23["x3.q2b"], s23["o4"]), (0, 1, 0, 0))
        s12 = divider.held_state(12)           # 01100: cell 3's modin forced high (p4 = 0)
        self.assertEqual((s12["x2.q2b"], s12["x3.q2b"], s12["mi3"], s12["o4"]), (0, 1, 1, 0))

    def test_held_and_quiet(self):
        s = divider.held_state(24)
        self.assertEqual((s["r0"], s["hold"], s["hold_b"], s["o1"], s["o2"], s["o3c"]), (1, 1, 0, 0, 0, 0))
        self.assertEqual((s["m2"], s["m3"], s["m4"], s["x1.dvb"]), (0, 0, 0, 1))
        # both restart flops hold (a takes r0b), c = not a, the latch passes c (s_m = c_q, sel = 1),
        # both output flops hold 0 (qb = 1)
        self.assertEqual((s["r0b"], s["h1q"], s["b_q"], s["b_qb"], s["s_m"], s["sel"], s["selb"]),
                         (0, 0, 1, 0, 1, 1, 0))
        self.assertEqual((s["c_x"], s["c_qb"], s["c_q"]), (0, 0, 1))
        self.assertEqual((s["dv"], s["r_qb"], s["f_qb"], s["r_x"], s["f_x"]), (0, 1, 1, 1, 1))

    def test_ck_level(self):
        self.assertEqual(divider.held_state(15)["x1.ya"], 1)
        self.assertEqual(divider.held_state(15, ck_high=True)["x1.ya"], 0)
        # rising-edge stage 2 precharged high while ck is low; falling-edge stage 2 discharged
        # while ck is high and = not x (x = 0 for b, 1 for f) while low
        low, high = divider.held_state(15), divider.held_state(15, ck_high=True)
        self.assertEqual((low["r_y"], high["r_y"]), (1, 0))
        self.assertEqual((low["b_y"], high["b_y"]), (1, 0))
        self.assertEqual((low["c_y"], high["c_y"]), (1, 0))
        self.assertEqual((low["f_y"], high["f_y"]), (0, 0))

    def test_lines(self):
        lines = divider.ic_lines("xdiv", 16, vdd=0.7)
        self.assertIn(".ic v(xdiv.hold)=0.7", lines)
        self.assertIn(".ic v(xdiv.hold_b)=0", lines)
        self.assertIn(".ic v(xdiv.x2.q2b)=0", lines)
        self.assertEqual(len(lines), len(set(lines)))

    def test_n_outside_the_load_fails(self):
        with self.assertRaises(ValueError):
            divider.held_state(9)
        with self.assertRaises(ValueError):
            divider.held_state(26)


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

    def test_edges_of_both_polarities_unsorted(self):
        # rises then falls, as the count run joins them: a div edge after a fall is timed from it
        rises, falls = np.arange(10) * T, np.arange(10) * T + 0.5 * T
        d = divider.delay_after(np.concatenate((rises, falls)), [3.5 * T + 15e-12, 5 * T + 18e-12], 0.5 * T)
        np.testing.assert_allclose(d, [15e-12, 18e-12])
        d = divider.delay_after(np.concatenate((falls, rises)), [3.5 * T + 15e-12, 5 * T + 18e-12], 0.5 * T)
        np.testing.assert_allclose(d, [15e-12, 18e-12])
        # the rises alone put the first half a period later, past the half-period limit
        with self.assertRaises(ValueError):
            divider.delay_after(rises, [3.5 * T + 15e-12], 0.5 * T)

    def test_no_source_before_fails(self):
        with self.assertRaises(ValueError):
            divider.delay_after([1e-9], [0.5e-9], T)
        with self.assertRaises(ValueError):
            divider.delay_after([0.0], [5 * T], T)
        with self.assertRaises(ValueError):
            divider.delay_after([0.0], [], T)


if __name__ == "__main__":
    unittest.main()
