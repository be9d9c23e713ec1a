"""Short tests of the DCO's local run (benches/dco.py): its codes and the code's latency from a
frequency step."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402


def clock(f1, f2, t_step, delay, tau=0.0, df_slow=0.0, t_end=4e-9, dt=0.05e-12):
    """Rising edges of a clock at f1 whose frequency steps by (f2 - f1 - df_slow) at t_step + delay and
    by df_slow more with time constant tau after that."""
    t = np.arange(0, t_end, dt)
    x = np.clip(t - t_step - delay, 0, None)
    f = np.where(t >= t_step + delay, f2 - df_slow, f1)
    if tau:
        f = f + np.where(t >= t_step + delay, df_slow * (1 - np.exp(-x / tau)), 0.0)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * dt)])
    k = np.arange(1, int(phase[-1]))
    return np.interp(k, phase, t)


class DelayTest(unittest.TestCase):
    WINDOWS = ((0.4e-9, 1.5e-9), (2.6e-9, 3.9e-9))

    def test_known_delay_up_and_down(self):
        for f1, f2 in ((5.95e9, 6.30e9), (6.30e9, 5.95e9)):
            rises = clock(f1, f2, 1.5e-9, 40e-12)
            self.assertAlmostEqual(dco.equivalent_delay(rises, 1.5e-9, *self.WINDOWS) * 1e12, 40.0, delta=0.5)

    def test_a_lagging_tail_adds_its_time_constant(self):
        # half the step at once after 20 ps, half with tau = 150 ps: 20 + 0.5 x 150 = 95 ps
        rises = clock(5.95e9, 6.30e9, 1.5e-9, 20e-12, tau=150e-12, df_slow=0.175e9)
        self.assertAlmostEqual(dco.equivalent_delay(rises, 1.5e-9, *self.WINDOWS) * 1e12, 95.0, delta=2.0)

    def test_a_droop_after_the_step_reads_under_the_driver_delay(self):
        # the whole step after 10 ps, then a tenth of it lost with tau = 150 ps (the header's droop):
        # 10 - 0.1 x 150 = -5 ps measured, and the model's latency 0
        rises = clock(5.95e9, 6.30e9, 1.5e-9, 10e-12, tau=150e-12, df_slow=-0.035e9)
        measured = dco.equivalent_delay(rises, 1.5e-9, *self.WINDOWS)
        self.assertAlmostEqual(measured * 1e12, -5.0, delta=1.0)
        self.assertEqual(dco.model_latency(measured), 0.0)
        self.assertEqual(dco.model_latency(40e-12), 40e-12)
        with self.assertRaises(ValueError):
            dco.model_latency(float("nan"))

    def test_no_step_or_missing_edges_fail(self):
        rises = clock(6.0e9, 6.0e9, 1.5e-9, 40e-12)
        with self.assertRaises(ValueError):
            dco.equivalent_delay(rises, 1.5e-9, *self.WINDOWS)
        rises = clock(5.95e9, 6.30e9, 1.5e-9, 40e-12)
        with self.assertRaises(ValueError):
            dco.equivalent_delay(rises[rises < 2.5e-9], 1.5e-9, *self.WINDOWS)
        with self.assertRaises(ValueError):
            dco.equivalent_delay([], 1.5e-9, *self.WINDOWS)
        with self.assertRaises(ValueError):
            dco.equivalent_delay(rises[::-1], 1.5e-9, *self.WINDOWS)


class LocalPlanTest(unittest.TestCase):
    def test_codes_around_n(self):
        codes = dco.local_codes(15)
        self.assertEqual({(n, m) for n, m, _ in codes}, {(n, m) for n in (14, 15, 16) for m in (0, 255)})
        for n, fine, dith, settle, length in dco.local_plan(15, "tt"):
            self.assertGreaterEqual((length - settle) * dco.f_estimate_ghz(n, fine, "tt"), 7 / 6)

    def test_preset_plan_steps_across_the_preset_then_holds_it(self):
        plan = dco.preset_plan(15, 89, "tt")
        self.assertEqual([(n, m) for n, m, _, _, _ in plan], [(15, 57), (15, 121), (15, 89)])
        self.assertEqual(plan[1][3], dco.STEP_SETTLE_NS)
        with self.assertRaises(ValueError):
            dco.preset_plan(15, 240, "tt")

    def test_codes_without_a_neighbour_fail(self):
        for n in (0, 32, 40):
            with self.assertRaises(ValueError):
                dco.local_codes(n)


if __name__ == "__main__":
    unittest.main()
