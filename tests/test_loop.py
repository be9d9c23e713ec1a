"""Short tests of the loop bench's own judgements (benches/loop.py): the sign of the correction,
the locked part of a record, the spur over it, and the transistor run's length."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

BETA_GEAR = 4 * 74 / 4096          # rtl/pi_filter.sv's beta with the gear shift, LSB a code of e


def integrator(e, start=100.0, beta=BETA_GEAR, jumps=None):
    """The integrator read after each update, in 1/16 LSB steps, as the logic's read-back gives it."""
    i = start + beta * np.cumsum(e)
    for k, lsb in (jumps or {}).items():
        i[k:] += lsb
    return np.floor(i * 16) / 16


class CorrectionTest(unittest.TestCase):
    R10 = [12, 11, 8, 3, -2, -5, -7, -8, -8]   # a correct loop ringing down (fine moved +16 ... -10)

    def test_ringing_loop_is_right(self):
        self.assertTrue(loop.correction_ok(self.R10, integrator(self.R10)))

    def test_swapped_sign_is_wrong(self):
        self.assertFalse(loop.correction_ok(self.R10, integrator(self.R10, beta=-BETA_GEAR)))

    def test_late_and_early_both_ways(self):
        late = [8, 7, 6, 5, 4, 4, 3, 2, 2, 1]
        early = [-x for x in late]
        self.assertTrue(loop.correction_ok(late, integrator(late)))
        self.assertTrue(loop.correction_ok(early, integrator(early)))
        self.assertFalse(loop.correction_ok(late, integrator(early)))
        self.assertFalse(loop.correction_ok(early, integrator(late)))

    def test_hand_over_is_left_out(self):
        # a small positive error and a hand-over down of 91 LSB in the middle: still a right correction
        e = [3, 3, 2, 2, 2, 1, 1, 1, 1, 1]
        self.assertTrue(loop.correction_ok(e, integrator(e, jumps={5: -91.0})))
        self.assertFalse(loop.correction_ok(e, integrator(e, beta=-BETA_GEAR, jumps={5: 91.0})))

    def test_nothing_to_judge(self):
        zero = [0] * 8
        self.assertFalse(loop.correction_ok(zero, integrator(zero)))
        self.assertFalse(loop.correction_ok([5, 4], integrator([5, 4])))

    def test_garbled_input(self):
        with self.assertRaises(ValueError):
            loop.correction_ok([1, 2, 3], [100.0, 100.1])
        with self.assertRaises(ValueError):
            loop.correction_ok([1, 2, 3], [100.0, float("nan"), 100.2])


class LockedFromTest(unittest.TestCase):
    def test_known_start(self):
        self.assertEqual(loop.locked_from([12, 8, 5, 3, -2, 1, 0]), 3)
        self.assertEqual(loop.locked_from([-12, -8, -5, -4, 4, -1]), 3)
        self.assertEqual(loop.locked_from([1, -1, 0]), 0)

    def test_out_at_the_end_or_empty(self):
        with self.assertRaises(ValueError):
            loop.locked_from([1, 2, 5])
        with self.assertRaises(ValueError):
            loop.locked_from([1, -2, -5])
        with self.assertRaises(ValueError):
            loop.locked_from([])


class SpurWindowTest(unittest.TestCase):
    """A clock stepped by the codes of a pull-in reads as a spur over the whole record, and not over
    its locked cycles, where the output is a clean 6 GHz with a known small tone added."""

    F_OUT, F_REF, KF = 6e9, 250e6, 2.6e6

    def clock(self, fine_steps, tone_s=0.0):
        edges, t = [], 0.0
        for step in fine_steps:
            period = 1 / (self.F_OUT + self.KF * step)
            for _ in range(24):
                t += period
                edges.append(t)
        edges = np.array(edges)
        return edges + tone_s * np.sin(2 * np.pi * self.F_REF * edges)

    def test_locked_cycles_only(self):
        pull = [16, 12, 6, 0, -6, -10, -8, -4, -1, 0]
        e = [12, 11, 8, 3, -2, -5, -7, -6, -5, 2] + [0] * 10
        # a 0.1 ps tone at f_ref: 20 log10(2 pi 6e9 1e-13 / 2) = -54.5 dBc
        edges = self.clock(pull + [0] * 10, tone_s=1e-13)
        start = loop.locked_from(e) * 24
        whole = measure.spur_dbc(edges, self.F_OUT, self.F_REF)
        locked = measure.spur_dbc(edges[start:], self.F_OUT, self.F_REF)
        self.assertGreater(whole, -45.0)
        self.assertAlmostEqual(locked, -54.5, delta=1.0)


class PlaceReferenceTest(unittest.TestCase):
    def test_lead_before_the_next_edge(self):
        ck = 0.05e-9 + np.arange(20) / 6e9
        t = loop.place_reference(ck, 1.6e-9, 0.168e-9)
        # the first ck edge after 1.768 ns is edge 11 (1.8833 ns); the reference leads it by 0.168 ns
        self.assertAlmostEqual(t, ck[11] - 0.168e-9, delta=1e-15)
        self.assertAlmostEqual(loop.place_reference(ck, 0.95e-9, 0.05e-9), ck[6] - 0.05e-9, delta=1e-15)

    def test_no_edge_late_enough(self):
        with self.assertRaises(ValueError):
            loop.place_reference([0.1e-9, 0.2e-9], 1.6e-9, 0.168e-9)
        with self.assertRaises(ValueError):
            loop.place_reference([], 1.6e-9, 0.168e-9)


if __name__ == "__main__":
    unittest.main()
