"""Short tests of the loop bench's own judgements (benches/loop.py): the transistor run's correction
judged on the ring and the phase, the locked part of a record, the spur over it, and the settling
run's comparison with the model."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

T_REF_S = 4e-9
F_LOCK, KF, STEP = 6e9, 3.0e6, 7.3e-12


def correcting_loop(offset_s, kf_ring=KF, cycles=10, lock=150.4, alpha=2.0, beta=0.15):
    """A sampled loop correcting a phase offset: each cycle the code (fine + dith, whole LSBs)
    is the lock point plus a proportional and an integral part of div - ref in TDC steps, the ring
    runs at F_LOCK + kf_ring (code - lock) for the cycle, and div - ref falls by the cycle's
    frequency error over F_LOCK times T_ref. Returns (levels, ring frequencies, errors)."""
    err, integ, levels, freqs = [offset_s], 0.0, [], []
    for _ in range(cycles):
        x = err[-1] / STEP
        integ += beta * x
        level = float(np.round(lock + alpha * x + integ))
        f = F_LOCK + kf_ring * (level - lock)
        levels.append(level)
        freqs.append(f)
        err.append(err[-1] - (f - F_LOCK) / F_LOCK * T_REF_S)
    return np.array(levels), np.array(freqs), np.array(err[:cycles])


class AnalogCorrectionTest(unittest.TestCase):
    """The transistor run's correction judged on the ring and the phase (loop.analog_correction)."""

    def judge(self, levels, f, err, kf=KF):
        return loop.analog_correction(levels, f, np.zeros(len(levels), dtype=int), err, kf, STEP)

    def test_late_and_early_both_right(self):
        for sign in (1, -1):
            lv, f, err = correcting_loop(sign * 4 * STEP)
            got = self.judge(lv, f, err)
            self.assertTrue(got["ok"], got)
            self.assertAlmostEqual(got["gain"], 1.0, delta=0.01)
            self.assertGreater(got["sign_changes"], 0)
            self.assertEqual(got["sign_wrong"], 0)
            self.assertAlmostEqual(got["first_ps"], sign * 4 * STEP * 1e12, places=6)

    def test_ring_the_wrong_way_fails(self):
        lv, f, err = correcting_loop(4 * STEP)
        got = self.judge(lv, 2 * F_LOCK - f, err)          # the ring moves against its code
        self.assertFalse(got["ok"])
        self.assertFalse(got["gain_ok"])
        self.assertGreater(got["sign_wrong"], 0)

    def test_twice_or_half_the_gain_fails(self):
        lv, f, err = correcting_loop(-4 * STEP)
        for scale in (2.0, 0.5):
            with self.subTest(scale=scale):
                got = self.judge(lv, F_LOCK + scale * (f - F_LOCK), err)
                self.assertAlmostEqual(got["gain"], scale, delta=0.01)
                self.assertFalse(got["ok"])
        # the same records against a K_f twice the ring's: half the gain, and a miss
        self.assertAlmostEqual(self.judge(lv, f, err, kf=2 * KF)["gain"], 0.5, delta=0.01)

    def test_ring_not_following_fails(self):
        lv, _, err = correcting_loop(4 * STEP)
        got = self.judge(lv, np.full(len(lv), F_LOCK), err)
        self.assertFalse(got["ok"])
        self.assertAlmostEqual(got["gain"], 0.0, delta=1e-9)

    def test_phase_standing_or_growing_fails(self):
        lv, f, err = correcting_loop(4 * STEP)
        standing = np.full(len(err), err[0])
        growing = err[0] + (err[0] - err)                    # moves away from zero as fast as the loop brings it in
        for name, e in (("standing", standing), ("growing", growing)):
            with self.subTest(name):
                got = self.judge(lv, f, e)
                self.assertFalse(got["phase_ok"])
                self.assertFalse(got["ok"])

    def test_ringing_past_zero(self):
        # the loop rings past zero and still moves away from it at the record's end: right while
        # the undershoot stays under 3/4 of the first error, wrong once it grows past it
        lv, f, err = correcting_loop(4 * STEP)
        ring = err[0] * np.array([1.0, 0.9, 0.6, 0.3, 0.0, -0.1, -0.2, -0.25, -0.28, -0.3])
        got = self.judge(lv, f, ring)
        self.assertTrue(got["phase_ok"], got)
        self.assertAlmostEqual(got["moved"], 0.7, places=9)
        grow = err[0] * np.array([1.0, 0.6, 0.2, -0.2, -0.5, -0.7, -0.9, -1.0, -1.1, -1.2])
        self.assertFalse(self.judge(lv, f, grow)["phase_ok"])

    def test_offset_too_small_to_judge(self):
        lv, f, err = correcting_loop(1.5 * STEP)
        self.assertFalse(self.judge(lv, f, err)["phase_ok"])

    def test_other_coarse_word_and_unmeasured_intervals_left_out(self):
        lv, f, err = correcting_loop(4 * STEP)
        coarse = np.zeros(len(lv), dtype=int)
        f2, coarse[-1] = f.copy(), 1
        f2[-1] = 7e9                                          # a hand-over: not on this coarse word's law
        f2[2] = np.nan
        got = loop.analog_correction(lv, f2, coarse, err, KF, STEP)
        self.assertTrue(got["ok"], got)
        self.assertAlmostEqual(got["gain"], 1.0, delta=0.01)

    def test_no_code_change_is_no_correction(self):
        n = 8
        got = self.judge(np.full(n, 150.0), np.full(n, F_LOCK), np.linspace(30e-12, 10e-12, n))
        self.assertFalse(got["ok"])
        self.assertEqual(got["sign_changes"], 0)

    def test_garbled_input_fails(self):
        lv, f, err = correcting_loop(4 * STEP)
        bad = [(lv[:-1], f, err), (lv, f, err[:3]), (np.append(lv[:-1], np.nan), f, err),
               (lv, -f, err), (lv, f, np.append(err[:-1], np.inf))]
        for args in bad:
            with self.assertRaises(ValueError):
                self.judge(*args)
        with self.assertRaises(ValueError):
            loop.analog_correction(lv, f, np.zeros(len(lv), dtype=int), err, 0.0, STEP)


class TransistorRecordTest(unittest.TestCase):
    """The transistor runs' own records at ss and ff (bench loop, schematic, 2026-12-22): the ring's
    frequency between code arrivals against fine + dith, and div - ref at the updated edges."""

    SS = ([101, 99, 98, 99, 98, 100, 99, 100, 99],
          [6000.31, 5996.58, 5996.21, 5996.46, 5996.28, 5996.91, 5996.55, 5996.96, 5996.64],
          [-30.1, -29.2, -26.7, -24.2, -21.9, -19.5, -17.3, -15.3, -13.2, -11.0], 1.85172e6, 10.0847e-12)
    FF = ([151, 152, 153, 154, 153, 154, 153, 154, 153],
          [5993.55, 5994.81, 6001.55, 6003.11, 6001.63, 6003.09, 6001.06, 6003.18, 6001.62],
          [21.8, 23.0, 21.9, 20.4, 18.7, 17.7, 16.2, 14.6, 13.0, 11.4], 3.36899e6, 5.59861e-12)

    def judge(self, record):
        lv, f, err, kf, step = record
        return loop.analog_correction(lv, np.array(f) * 1e6, np.zeros(len(lv), dtype=int), np.array(err) * 1e-12, kf, step)

    def test_ss_ring_moves_under_its_gain(self):
        got = self.judge(self.SS)
        self.assertAlmostEqual(got["gain"], 0.573, delta=0.002)   # the ring's fine LSB and dither unit near fine 99
        self.assertEqual((got["sign_changes"], got["sign_wrong"]), (8, 0))
        self.assertTrue(got["phase_ok"])
        self.assertFalse(got["ok"])

    def test_ff_corrects(self):
        got = self.judge(self.FF)
        self.assertAlmostEqual(got["gain"], 1.020, delta=0.002)
        self.assertEqual((got["sign_changes"], got["sign_wrong"]), (8, 0))
        self.assertAlmostEqual(got["moved"], 1 - 11.4 / 21.8, places=9)
        self.assertTrue(got["ok"])


class DitherGainTest(unittest.TestCase):
    def test_known_weight_either_way(self):
        fine = np.array([150, 150, 152, 152, 151, 151, 153])
        dith = np.array([0, 1, 1, 0, 0, 1, 1])
        for k in (0.4, 1.0):
            f = F_LOCK + KF * ((fine - 150) + k * dith)
            self.assertAlmostEqual(loop.dither_gain(fine + dith, dith, f, KF), k, places=6)
        f = F_LOCK + KF * ((fine - 150) - 0.4 * dith)                      # a dither unit that slows the ring
        self.assertAlmostEqual(loop.dither_gain(fine + dith, dith, f, KF), -0.4, places=6)

    def test_no_pair_or_garbled(self):
        lv = np.array([150.0, 152, 154])
        self.assertTrue(np.isnan(loop.dither_gain(lv, np.zeros(3), F_LOCK + KF * (lv - 150), KF)))
        with self.assertRaises(ValueError):
            loop.dither_gain(lv, np.zeros(2), F_LOCK + KF * (lv - 150), KF)


class IntervalFrequencyTest(unittest.TestCase):
    def test_known_frequencies(self):
        # 6.000 GHz for 4 ns, then 6.003 GHz for 4 ns: each interval's mean, the guard leaving out the change
        first = np.arange(1, 25) / 6.000e9
        second = first[-1] + np.arange(1, 25) / 6.003e9
        bounds = [0.0, first[-1] + 1e-13, second[-1] + 1e-13]
        f = loop.interval_frequencies(np.concatenate([first, second]), bounds)
        self.assertAlmostEqual(f[0] / 1e6, 6000.0, places=3)
        self.assertAlmostEqual(f[1] / 1e6, 6003.0, places=3)

    def test_short_interval_is_not_measured(self):
        edges = np.arange(1, 49) / 6e9
        f = loop.interval_frequencies(edges, [0.0, 1.0e-9, 8.1e-9])
        self.assertTrue(np.isnan(f[0]))           # 6 periods, less the guard: under MIN_PERIODS
        self.assertAlmostEqual(f[1] / 1e9, 6.0, places=6)

    def test_garbled_input_fails(self):
        edges = np.arange(1, 49) / 6e9
        for bounds in ([0.0], [0.0, 4e-9, 2e-9], [0.0, np.nan, 8e-9]):
            with self.assertRaises(ValueError):
                loop.interval_frequencies(edges, bounds)
        with self.assertRaises(ValueError):
            loop.interval_frequencies(edges[::-1], [0.0, 8e-9])


class CodeArrivalTest(unittest.TestCase):
    """The codes put out, as the dump holds them, and when they reach the ring."""

    def nodes(self):
        def bits(net, width, changes):
            # changes: [(time, value)], the bus's value from each time on
            return {f"{net}{b}": (np.array([t for t, _ in changes]), np.array([(v >> b) & 1 for _, v in changes]))
                    for b in range(width)}
        n = bits("d_fine", 8, [(0.0, 150), (10.5e-9, 153), (14.5e-9, 151)])
        n |= bits("d_dith", 1, [(0.0, 0), (10.5e-9, 1), (18.5e-9, 0)])
        n["d_dith"] = n.pop("d_dith0")
        for net, width in (("d_row_on", 4), ("d_row_sel", 4), ("d_col", 8)):
            n |= bits(net, width, [(0.0, 3)])
        return n

    def test_levels_and_times(self):
        t, level, coarse, dith = loop.code_arrivals(self.nodes(), 1.6e-9, 30e-9, 20e-12)
        self.assertEqual(list(level), [150, 154, 152, 151])
        self.assertEqual(list(dith), [0, 1, 1, 0])
        self.assertEqual(len(set(coarse)), 1)
        late = loop.CODE_EDGE_S + 20e-12
        self.assertAlmostEqual(t[0], 1.6e-9, delta=1e-15)
        for got, want in zip(t[1:], (10.5e-9, 14.5e-9, 18.5e-9)):
            self.assertAlmostEqual(got, want + late, delta=1e-15)

    def test_missing_node_fails(self):
        n = self.nodes()
        del n["d_fine3"]
        with self.assertRaises(ValueError):
            loop.code_arrivals(n, 1.6e-9, 30e-9, 20e-12)


class PlaceFrequencyTest(unittest.TestCase):
    def test_known_frequency_and_window(self):
        # 6.001 GHz edges from 0.3 ps, then a clock at twice the rate outside the window: only the
        # window's whole periods count
        e = np.arange(0, 4e-9, 1 / 6.001e9) + 0.3e-12
        self.assertAlmostEqual(loop.place_frequency(e, 1e-9, 3.5e-9) / 6.001e9, 1, delta=1e-12)
        late = np.concatenate([e[e < 3.5e-9], 3.5e-9 + np.arange(1, 10) / 12e9])
        self.assertAlmostEqual(loop.place_frequency(late, 1e-9, 3.5e-9) / 6.001e9, 1, delta=1e-12)

    def test_too_few_or_garbled_edges_fail(self):
        e = np.arange(0, 4e-9, 1 / 6e9)
        with self.assertRaises(ValueError):
            loop.place_frequency(e, 1e-9, 1.5e-9)          # three periods
        with self.assertRaises(ValueError):
            loop.place_frequency(e[::-1], 1e-9, 3.5e-9)
        with self.assertRaises(ValueError):
            loop.place_frequency(np.append(e, np.nan), 1e-9, 3.5e-9)


class RestartErrorTest(unittest.TestCase):
    def test_known_error_either_sign(self):
        ref = 1.6e-9 + np.arange(3) * 4e-9
        for err in (20e-12, -35e-12):
            div = np.array([0.9e-9, 1.6e-9 + 4e-9 + err, 1.6e-9 + 8e-9 + err])   # one div edge before the release
            self.assertAlmostEqual(loop.first_restart_error(ref[:1], div), err, delta=1e-18)

    def test_missing_edges_fail(self):
        with self.assertRaises(ValueError):
            loop.first_restart_error([], [5.6e-9])
        with self.assertRaises(ValueError):
            loop.first_restart_error([1.6e-9], [1.0e-9])
        with self.assertRaises(ValueError):
            loop.first_restart_error([1.6e-9], [np.nan])


class OffsetTest(unittest.TestCase):
    def test_both_signs_over_the_corners(self):
        self.assertAlmostEqual(loop.tran_offset_s("tt", 7.31e-12), -36.55e-12, delta=1e-18)  # div early
        self.assertAlmostEqual(loop.tran_offset_s("ss", 10.08e-12), 50.4e-12, delta=1e-18)   # div late
        self.assertGreater(loop.tran_offset_s("ff", 5.6e-12), 0)

    def test_a_start_variant_sets_the_sign(self):
        self.assertAlmostEqual(loop.tran_offset_s("ff", 6.0e-12, -1), -30e-12, delta=1e-18)
        self.assertAlmostEqual(loop.tran_offset_s("ss", 6.0e-12, -1), -30e-12, delta=1e-18)
        with self.assertRaises(ValueError):
            loop.tran_offset_s("ff", 6.0e-12, 2)

    def test_start_variant_from_the_environment(self):
        import os
        from unittest import mock
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("LOOP_OFFSET_SIGN", None)
            os.environ.pop("LOOP_REF_SHIFT_PS", None)
            self.assertEqual(loop.start_variant(), (None, 0.0))
            os.environ.update(LOOP_OFFSET_SIGN="-1", LOOP_REF_SHIFT_PS="-1")
            sign, shift = loop.start_variant()
            self.assertEqual(sign, -1)
            self.assertAlmostEqual(shift, -1e-12, delta=1e-18)
            for bad in ({"LOOP_OFFSET_SIGN": "0"}, {"LOOP_OFFSET_SIGN": "x"}, {"LOOP_REF_SHIFT_PS": "nan"},
                        {"LOOP_REF_SHIFT_PS": "50"}):
                os.environ.update(LOOP_OFFSET_SIGN="1", LOOP_REF_SHIFT_PS="0")
                os.environ.update(bad)
                with self.assertRaises(ValueError, msg=str(bad)):
                    loop.start_variant()

    def test_unknown_corner_or_no_step_fails(self):
        with self.assertRaises(ValueError):
            loop.tran_offset_s("nokit", 7.3e-12)
        with self.assertRaises(ValueError):
            loop.tran_offset_s("tt", 0.0)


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


# ---------------------------------------------------------------- the model against the settling run

T_REF = 4e-9
BAND = 2 * 7.31e-12            # 2 TDC steps at tt


def second_order(e0, final, zeta, wn_cycles, cycles):
    """The per-cycle error of an underdamped second-order step: final + (e0 - final) e^(-zeta wn t)
    (cos wd t + zeta / sqrt(1 - zeta^2) sin wd t), t in reference cycles."""
    t = np.arange(cycles, dtype=float)
    wd = wn_cycles * np.sqrt(1 - zeta ** 2)
    x = np.exp(-zeta * wn_cycles * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return final + (e0 - final) * x


def continuous_settle_cycles(e0, final, zeta, wn_cycles, band, cycles):
    """The last time (cycles, on a fine grid) that the continuous response lies outside the band."""
    t = np.arange(0, cycles, 0.001)
    wd = wn_cycles * np.sqrt(1 - zeta ** 2)
    x = np.exp(-zeta * wn_cycles * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return t[np.nonzero(np.abs((e0 - final) * x) > band)[0][-1]]


FINAL = -6e-12                 # the final value given (the TDC's zero as the run reads it)


class StepFiguresTest(unittest.TestCase):
    def test_first_order_exact(self):
        # d = -100 ps x 0.8^k about -6 ps: outside 14.62 ps while 0.8^k > 0.1462, k <= 8; settled at k = 9
        e = FINAL - 100e-12 * 0.8 ** np.arange(80)
        settle, over = loop.step_figures(e, BAND, FINAL)
        self.assertAlmostEqual(settle, 9 * 4.0, places=6)
        self.assertEqual(over, 0.0)

    def test_second_order_settling_and_overshoot(self):
        # zeta 0.4, peak at cycle 10 (wd = pi / 10): overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 25.4 %
        zeta = 0.4
        wn = np.pi / 10 / np.sqrt(1 - zeta ** 2)
        e = second_order(-100e-12, FINAL, zeta, wn, 120)
        settle, over = loop.step_figures(e, BAND, FINAL)
        expected_over = 94e-12 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)) * 1e12
        self.assertAlmostEqual(over, expected_over, delta=0.01)
        self.assertAlmostEqual(over, 23.9, delta=0.1)
        t_s = continuous_settle_cycles(-100e-12, FINAL, zeta, wn, BAND, 120)
        self.assertGreaterEqual(settle, t_s * 4.0 - 1e-9)
        self.assertLessEqual(settle, (t_s + 1) * 4.0)

    def test_the_final_value_given_not_the_record_end(self):
        # a step that ends in a dead zone: the error rests at -2 ps, 4 ps off the final value -6 ps;
        # ten more settled cycles (or a record cut short, settled) leave both figures as they were,
        # where a mean of the record's end would move with its length
        zeta = 0.4
        wn = np.pi / 10 / np.sqrt(1 - zeta ** 2)
        e = second_order(-100e-12, FINAL, zeta, wn, 40)
        e[30:] = -2e-12
        longer = np.concatenate([e, np.full(10, -2e-12)])
        self.assertEqual(loop.step_figures(e, BAND, FINAL), loop.step_figures(longer, BAND, FINAL))
        self.assertEqual(loop.step_figures(e[:-8], BAND, FINAL), loop.step_figures(longer, BAND, FINAL))
        # the overshoot is read from the value given: 1 ps lower, 1 ps more overshoot (not 2, not -1)
        over = loop.step_figures(e, BAND, FINAL)[1]
        self.assertAlmostEqual(loop.step_figures(e, BAND, FINAL - 1e-12)[1], over + 1.0, places=9)
        self.assertAlmostEqual(over, (np.max(e) - FINAL) * 1e12, places=9)

    def test_swapped_sign_gives_the_same(self):
        zeta = 0.4
        wn = np.pi / 10 / np.sqrt(1 - zeta ** 2)
        e = second_order(-100e-12, FINAL, zeta, wn, 120)
        self.assertEqual(loop.step_figures(e, BAND, FINAL), loop.step_figures(-e, BAND, -FINAL))
        # an overshoot on the initial error's own side is no overshoot: -e first goes the other way
        undershoot = np.concatenate([[-100e-12, -130e-12, -60e-12, -20e-12], np.full(40, FINAL)])
        self.assertEqual(loop.step_figures(undershoot, BAND, FINAL)[1], 0.0)
        self.assertEqual(loop.step_figures(-undershoot, BAND, -FINAL)[1], 0.0)

    def test_unequal_figures_in_both_orders(self):
        slow = second_order(-100e-12, FINAL, 0.3, np.pi / 12 / np.sqrt(1 - 0.09), 150)
        fast = second_order(-100e-12, FINAL, 0.5, np.pi / 8 / np.sqrt(1 - 0.25), 150)
        a, b = loop.compare_step(slow, fast, BAND, FINAL), loop.compare_step(fast, slow, BAND, FINAL)
        self.assertEqual(a["model_settle_ns"], b["tran_settle_ns"])
        self.assertEqual(a["tran_overshoot_ps"], b["model_overshoot_ps"])
        self.assertGreater(a["model_settle_ns"], a["tran_settle_ns"])
        ratio = a["model_settle_ns"] / a["tran_settle_ns"]
        self.assertAlmostEqual(a["settle_err_pct"], (ratio - 1) * 100, places=9)
        self.assertAlmostEqual(b["settle_err_pct"], (1 - 1 / ratio) * 100, places=9)
        over = a["model_overshoot_ps"] / a["tran_overshoot_ps"]
        self.assertAlmostEqual(a["overshoot_err_pct"], abs(over - 1) * 100, places=9)
        self.assertAlmostEqual(b["overshoot_err_pct"], abs(1 - 1 / over) * 100, places=9)
        self.assertAlmostEqual(loop.relative_error_pct(60.0, 50.0), 20.0)
        self.assertAlmostEqual(loop.relative_error_pct(50.0, 60.0), 100 / 6)
        with self.assertRaises(ValueError):
            loop.relative_error_pct(5.0, 0.0)

    def test_missing_empty_short_or_unsettled_trajectory_fails(self):
        step = FINAL - 100e-12 * 0.8 ** np.arange(40)
        for bad in ([], step[:9], [float("nan")] * 40, np.full(40, FINAL), np.array([step, step])):
            with self.assertRaises(ValueError):
                loop.step_figures(bad, BAND, FINAL)
        for final in (float("nan"), float("inf")):
            with self.assertRaises(ValueError):
                loop.step_figures(step, BAND, final)
        with self.assertRaises(ValueError):
            loop.step_figures(step, 0.0, FINAL)
        ringing = second_order(-100e-12, FINAL, 0.05, 0.3, 60)     # still outside the band at the end
        with self.assertRaises(ValueError):
            loop.step_figures(ringing, BAND, FINAL)
        # settled, but about another value than the one given
        with self.assertRaises(ValueError):
            loop.step_figures(step, BAND, FINAL + 20e-12)
        with self.assertRaises(ValueError):
            loop.compare_step([], second_order(-100e-12, FINAL, 0.4, 0.34, 100), BAND, FINAL)


# ---------------------------------------------------------------- the TDC's zero in the loop

STEP = 7.31e-12


def uneven_thresholds(step=STEP, zero_code=16.15):
    """32 rising thresholds a step apart with a known pattern of DNL (up to 0.3 step), the zero
    code at zero_code as the TDC bench reads it."""
    dnl = 0.3 * np.sin(np.arange(32) * 1.7)
    return (np.arange(32) + 0.5 - zero_code) * step + dnl * step


class TdcZeroTest(unittest.TestCase):
    def test_bin_centre_known_answer(self):
        # uniform thresholds k - 15.5 steps: the e = 0 bin (16 ones) lies from th[15] = -0.5 to
        # th[16] = +0.5 steps: centre 0; moved 2 ps, centre 2 ps (not 4, not 1)
        th = (np.arange(32) - 15.5) * STEP
        self.assertAlmostEqual(loop.tdc_zero_bin(th), 0.0, delta=1e-18)
        self.assertAlmostEqual(loop.tdc_zero_bin(th + 2e-12), 2e-12, delta=1e-18)
        # an uneven line: the centre between its own 16th and 17th thresholds
        th = uneven_thresholds()
        self.assertAlmostEqual(loop.tdc_zero_bin(th), 0.5 * (th[15] + th[16]), delta=1e-20)
        wide = (np.arange(32) - 15.5) * STEP
        wide[16:] += 4e-12
        self.assertAlmostEqual(loop.tdc_zero_bin(wide), 2e-12, delta=1e-18)

    def test_decode_as_the_logic(self):
        th = (np.arange(32) - 15.5) * STEP
        dt = np.array([0.0, 0.49, 0.51, -0.51, -0.49, 15.6, 16.6, -15.6, -20.0]) * STEP
        self.assertEqual(list(loop.tdc_decode(th, dt)), [0, 0, 1, -1, 0, 15, 15, -16, -16])

    def test_garbled_thresholds_refused(self):
        th = list((np.arange(32) - 15.5) * STEP)
        for bad in (th[:31], th + [th[-1] + STEP], th[:16] + [th[15]] + th[17:], th[:5] + [float("nan")] + th[6:],
                    [th[:16], th[16:]], th[::-1]):
            with self.assertRaises(ValueError):
                loop.tdc_zero_bin(bad)
            with self.assertRaises(ValueError):
                loop.tdc_shift_fit(bad, [0.0, 1e-12], [0, 0])


class TdcShiftFitTest(unittest.TestCase):
    """A locked loop's limit cycle about the zero: div - ref wandering over three bins, each cycle's
    e decoded on the bench's thresholds moved by a known shift."""

    def record(self, shift, cycles=32):
        th = uneven_thresholds()
        dt = loop.tdc_zero_bin(th) + shift + 1.6 * STEP * np.sin(np.arange(cycles) * 0.9) + 0.2 * STEP
        return th, dt, loop.tdc_decode(th + shift, dt)

    def test_known_shift_both_signs(self):
        for shift in (3.2e-12, -4.1e-12, 9.0e-12, 0.0):
            with self.subTest(shift=shift):
                th, dt, e = self.record(shift)
                fit = loop.tdc_shift_fit(th, dt, e)
                self.assertEqual(fit["misfit_s"], 0.0)
                self.assertEqual(fit["missed"], 0)
                self.assertLess(abs(fit["shift_s"] - shift), 0.5e-12)
                self.assertLess(fit["span_s"], 1.0e-12)
                # the zero as the run reads it: the bench's e = 0 centre moved by the shift
                self.assertAlmostEqual(loop.tdc_zero_bin(th) + fit["shift_s"], loop.tdc_zero_bin(th + shift),
                                       delta=0.5e-12)

    def test_swapped_sign_or_a_wrong_cycle_misfits(self):
        th, dt, e = self.record(3.2e-12)
        fit = loop.tdc_shift_fit(th, dt, -e)
        self.assertGreater(fit["misfit_s"], 0.5 * STEP)
        # one cycle read a code off: missed by the distance to that bin, the rest explained
        e2 = e.copy()
        e2[7] += 1
        fit = loop.tdc_shift_fit(th, dt, e2)
        self.assertEqual(fit["missed"], 1)
        self.assertLess(fit["misfit_s"], STEP)
        self.assertLess(abs(fit["shift_s"] - 3.2e-12), 1.5e-12)

    def test_saturated_cycles_bound_only_one_side(self):
        # cycles at e = +15 (31 or 32 ones) and -16 (none) are kept with one bound
        th = (np.arange(32) - 15.5) * STEP
        dt = np.array([0.1, 0.3, -0.2, 20.0, -20.0]) * STEP
        fit = loop.tdc_shift_fit(th, dt, loop.tdc_decode(th, dt))
        self.assertEqual(fit["misfit_s"], 0.0)
        self.assertLessEqual(abs(fit["shift_s"]), 0.5 * STEP)

    def test_garbled_or_empty_record_refused(self):
        th, dt, e = self.record(1e-12)
        for bad_dt, bad_e in (([], []), (dt, e[:-1]), (np.where(np.arange(len(dt)) == 3, np.nan, dt), e),
                              (dt, np.where(np.arange(len(e)) == 3, 16, e)), (dt, e + 0.5),
                              (dt, np.where(np.arange(len(e)) == 3, -17, e)), (dt[:4], np.array([15, 15, -16, 15]))):
            with self.assertRaises(ValueError):
                loop.tdc_shift_fit(th, bad_dt, bad_e)


class SettleRecordTest(unittest.TestCase):
    """The settling run's compared cycles and the logic's e of each, as a run's files give them."""

    def test_compared_cycles(self):
        ref = 2e-9 + 4e-9 * np.arange(12)
        errors = np.array([-90, -40, 5, 12, 3, -2, 1, 0, -1, 2]) * 1e-12
        div = ref[2:] + errors        # the divider held for two cycles
        refs, err = loop.compared_cycles(ref, div)
        self.assertTrue(np.array_equal(refs, ref[2:]))
        self.assertTrue(np.allclose(err, errors, rtol=0, atol=1e-18))
        with self.assertRaises(ValueError):
            loop.compared_cycles(ref, [])

    def nodes(self, ckr_rises, values):
        """A dump with d_ckr rising at ckr_rises, and d_e showing values[k] (5 bits) 1 ps after
        rise k + 1, as dbg_e shows the e decoded at rise k one ckr later."""
        nodes = {"d_ckr": (np.concatenate([[0.0], np.ravel(np.column_stack([ckr_rises, ckr_rises + 2e-9]))]),
                           np.concatenate([[0], np.tile([1, 0], len(ckr_rises))]))}
        times = np.concatenate([[0.0, ckr_rises[0] + 1e-12], ckr_rises[1:] + 1e-12])
        words = np.concatenate([[0, -16], values[:-1]]) & 31
        for bit in range(5):
            nodes[f"d_e{bit}"] = (times, (words >> bit) & 1)
        return nodes

    def test_decoded_e(self):
        ref = 2e-9 + 4e-9 * np.arange(7)
        e = np.array([-13, -7, 2, 0, -1, 15, 3])
        nodes = self.nodes(ref + 2.05e-9, e)
        # the last cycle's e shows after a ckr edge past the record: not read
        got = loop.decoded_e(nodes, ref, ref[-1] + 4e-9)
        self.assertEqual(list(got[:-1]), list(e[:-1]))
        self.assertTrue(np.isnan(got[-1]))
        # a run that ends before the read after the second ckr edge of cycle 5
        got = loop.decoded_e(nodes, ref[:6], ref[5] + 4e-9 + 2.3e-9)
        self.assertEqual(list(got[:-1]), list(e[:5]))
        self.assertTrue(np.isnan(got[-1]))
        with self.assertRaises(ValueError):
            loop.decoded_e({"d_ckr": nodes["d_ckr"]}, ref, ref[-1] + 4e-9)


class PhaseStepTest(unittest.TestCase):
    def test_known_jump(self):
        # a restart offset of -18.4 ps; 13 steps of 7.31 ps later: a jump of 76.63 ps and a first
        # error of -95.03 ps; an offset of the other sign gives the jump less twice it
        self.assertAlmostEqual(loop.phase_step_s(-18.4e-12, STEP), 76.63e-12, delta=1e-18)
        self.assertAlmostEqual(-18.4e-12 - loop.phase_step_s(-18.4e-12, STEP), -13 * STEP, delta=1e-18)
        self.assertAlmostEqual(loop.phase_step_s(18.4e-12, STEP), 113.43e-12, delta=1e-18)

    def test_garbled_offset_or_no_step_fails(self):
        for offset, step in ((float("nan"), STEP), (1.1e-9, STEP), (0.0, 0.0), (0.0, -STEP), (0.0, float("nan"))):
            with self.assertRaises(ValueError):
                loop.phase_step_s(offset, step)


class TrajectoryFileTest(unittest.TestCase):
    def write(self, text):
        import tempfile
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_read(self):
        path = self.write("# cycle div_minus_ref_s e fine coarse\n0 -1.02e-10 -14 97 15\n1 -1.25e-10 -16 99 16\n")
        got = loop.read_trajectory(path)
        self.assertEqual(list(got["err"]), [-1.02e-10, -1.25e-10])
        self.assertEqual(list(got["fine"]), [97, 99])
        self.assertEqual(list(got["coarse"]), [15, 16])

    def test_missing_empty_garbled_or_out_of_order_fails(self):
        for text in ("", "# nothing\n", "0 -1e-10 -14 97\n", "0 -1e-10 x 97 15\n", "0 -1e-10 -14 97 15\n2 -1e-10 -14 97 15\n",
                     "0 nan -14 97 15\n"):
            with self.assertRaises(ValueError, msg=text):
                loop.read_trajectory(self.write(text))
        with self.assertRaises(ValueError):
            loop.read_trajectory("/nonexistent/step.txt")


# ---------------------------------------------------------------- the preset from a few codes

CASES = Path(__file__).resolve().parent / "cases"


def stored_sweep():
    """The DCO bench's whole sweep at tt as segments, from its printed figures (tests/cases)."""
    import dco
    fig = {}
    for line in (CASES / "dco_sweep_tt.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split("=")
            fig[key.strip()] = float(value)
    seg = []
    for key, f in fig.items():
        if key.startswith("f_n"):
            n = int(key[3:-4])
            seg.append({"n": n, "fine": 0, "dith": 0, "f_ghz": f})
            if f"kf_n{n}_mhz" in fig:
                seg.append({"n": n, "fine": dco.FINE_MAX, "dith": 0, "f_ghz": f + fig[f"kf_n{n}_mhz"] * dco.FINE_MAX * 1e-3})
    return fig, seg


class LocalPresetTest(unittest.TestCase):
    """The local runs give the preset codes and K_f as the whole sweep gives them: on the stored
    sweep's law (its fine-0 cubic and its K_f along the range, as bench dco takes its preset), and
    on a local run at tt (typed in from it)."""

    def setUp(self):
        import dco
        self.dco = dco
        self.fig, seg = stored_sweep()
        self.f0, self.kf = dco.local_law(seg)
        self.calls = []

    def run_on_law(self, n):
        self.calls.append(n)
        return [{"n": k, "fine": m, "dith": 0, "f_ghz": self.f0(k) + self.kf(k) * 1e-3 * m}
                for k, m, _ in self.dco.local_codes(n)]

    def preset_on_law(self, n, m):
        return [{"n": k, "fine": j, "dith": 0, "f_ghz": self.f0(k) + self.kf(k) * 1e-3 * j}
                for k, j, _, _, _ in self.dco.preset_plan(n, m, "tt")]

    def test_whole_sweep_preset(self):
        self.assertEqual(self.dco.preset(self.f0, self.kf, 6.0), (15, 89))
        self.assertEqual((self.fig["preset_n"], self.fig["preset_fine"]), (15, 89))

    def test_local_runs_find_it_from_any_first_estimate(self):
        for first, runs in ((15, 1), (16, 2), (17, 2), (12, 2), (14, 2)):
            self.calls = []
            n, m, seg, count = loop.find_preset(self.run_on_law, first)
            self.assertEqual((n, m), (15, 89), msg=first)
            self.assertEqual(count, runs, msg=(first, self.calls))
            p, kc = loop.behavioural_law(seg, self.preset_on_law(n, m), n, m)
            self.assertAlmostEqual(p["kf"], 2.63174, delta=1e-5)
            self.assertAlmostEqual(kc, (self.f0(16) - self.f0(14)) / 2 * 1e3, delta=1e-6)
            # the behavioural law is the stored law at the preset and one unit on either side at fine 0
            self.assertAlmostEqual(self.dco.model_f_ghz(p, 15, 89), self.f0(15) + self.kf(15) * 0.089, delta=1e-9)
            for k in (14, 16):
                self.assertAlmostEqual(self.dco.model_f_ghz(p, k, 0), self.f0(k), delta=1e-9)
            # kc_ratio from the central step: between the steps down (14 -> 15) and up (15 -> 16) over K_f
            down, up = (self.f0(15) - self.f0(14)) * 1e3 / p["kf"], (self.f0(16) - self.f0(15)) * 1e3 / p["kf"]
            self.assertTrue(min(up, down) <= kc / p["kf"] <= max(up, down))
            self.assertEqual(round(kc / p["kf"]), 92)

    def read_case(self, name):
        seg = []
        for line in (CASES / name).read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                n, fine, f = line.split()
                seg.append({"n": int(n), "fine": int(fine), "dith": 0, "f_ghz": float(f)})
        return seg

    def test_real_local_run_at_tt(self):
        seg = self.read_case("dco_local_tt.txt")
        n, m, got, count = loop.find_preset(lambda k: seg if k == 15 else self.fail(f"ran at {k}"), 15)
        self.assertEqual((n, count), (15, 1))
        self.assertLessEqual(abs(m - 89), 1)                       # the sweep's cubic sits 0.7 MHz off f(15, 0)
        _, kf = loop.local_law(got, 15)
        self.assertAlmostEqual(kf[15], self.fig["kf_n15_mhz"], delta=0.01 * self.fig["kf_n15_mhz"])

    def test_real_preset_run_at_tt(self):
        local, preset = self.read_case("dco_local_tt.txt"), self.read_case("dco_preset_tt.txt")
        p, kc = loop.behavioural_law(local, preset, 15, 88)
        self.assertAlmostEqual(p["kf"], (6.096918091 - 5.922353115) / 64 * 1e3, delta=1e-9)
        self.assertAlmostEqual(self.dco.model_f_ghz(p, 15, 88), 6.012978164, delta=1e-12)
        self.assertEqual(round(kc / p["kf"]), 89)
        # the DCO bench's own run at (15, 89) measured 6.01392 GHz: the law meets it within one LSB
        self.assertLess(abs(self.dco.model_f_ghz(p, 15, 89) - self.fig["f_preset_ghz"]) * 1e3, p["kf"])

    def test_missing_code_or_no_preset_fails(self):
        seg = self.run_on_law(15)
        with self.assertRaises(ValueError):
            loop.local_law([s for s in seg if (s["n"], s["fine"]) != (16, 0)], 15)
        with self.assertRaises(ValueError):
            loop.behavioural_law(seg, self.preset_on_law(15, 89)[:2], 15, 89)
        with self.assertRaises(ValueError):
            loop.find_preset(lambda n: self.run_on_law(n)[:-1], 15)
        flat = lambda n: [dict(s, f_ghz=3.0 + 0.001 * s["fine"]) for s in self.run_on_law(n)]   # noqa: E731
        with self.assertRaises(ValueError):
            loop.find_preset(flat, 15)


# A stand-in for the model, for these tests only. Task cold prints the registers of a tt cold start
# (cal_fail 1 when the parameter file's corner is "fail"; no gf when it is "short"). Task step
# writes a trajectory from the options it is given (a first-order return from --phase-s, the
# coarse code given, or seven more when the corner is "walk") and prints its own figures.
STEP_STAND_IN = """#!/usr/bin/env python3
import sys
text = open(sys.argv[1]).read()
if sys.argv[2] == "cold":
    m24 = 33.125 if "corner = longm" in text else 64.0 if "corner = hugem" in text else 22.875
    print(f"cal_fail = {int('corner = fail' in text)}\\nm24 = {m24}\\nkckf = 91\\nlocked = 1")
    print("q16 = 2048\\nkckf_read = 91\\nkckf_lo = 95\\nnm_fail = 0\\nlo_fail = 0")
    if "corner = short" not in text:
        print("gf = 0.24609375")
    sys.exit(0)
args = dict(zip(sys.argv[3::2], sys.argv[4::2]))
with open("stand_in_args.txt", "w") as log:
    log.write(" ".join(sys.argv[2:]))
walk = "corner = walk" in text
coarse = int(args["--coarse"]) + (7 if walk else 0)
with open(args["--out"], "w") as out:
    out.write("# cycle div_minus_ref_s e fine coarse\\n")
    for k in range(int(args["--cycles"])):
        x = -6e-12 + (float(args["--phase-s"]) + 6e-12) * 0.8 ** k
        out.write(f"{k} {x:.6e} 0 {args['--fine']} {coarse}\\n")
print("step_settle_ns = 36\\nstep_overshoot_ps = 0\\nstep_final_ps = -6\\nstep_lock = 1")
"""


class ReferenceStepTest(unittest.TestCase):
    def rising(self, text):
        """Mid-points of the PWL's rising steps (s)."""
        v = text[len("PWL("):-1].split()
        pts = [(float(t), level) for t, level in zip(v[0::2], v[1::2])]
        return [(a[0] + b[0]) / 2 for a, b in zip(pts, pts[1:]) if a[1] == "0" and b[1] == "{vdd}"]

    def test_edges_and_the_step(self):
        text = loop.reference_source(2e-9, 10, 7, 60e-12)
        r = self.rising(text)
        self.assertEqual(len(r), 10)
        self.assertAlmostEqual(r[0], 2e-9, delta=1e-15)
        self.assertAlmostEqual(r[6], 2e-9 + 6 * loop.T_REF, delta=1e-15)          # before the step: on time
        self.assertAlmostEqual(r[7], 2e-9 + 7 * loop.T_REF + 60e-12, delta=1e-15)  # from cycle 7 on: later
        self.assertAlmostEqual(r[9] - r[8], loop.T_REF, delta=1e-15)
        early = self.rising(loop.reference_source(2e-9, 10, 3, -30e-12))
        self.assertAlmostEqual(early[3] - early[2], loop.T_REF - 30e-12, delta=1e-15)

    def test_bad_step_fails(self):
        for args in ((2e-9, 10, 0, 60e-12), (2e-9, 10, 10, 60e-12), (2e-9, 10, 5, 1.2e-9)):
            with self.subTest(args=args), self.assertRaises(ValueError):
                loop.reference_source(*args)

    def test_first_compared_edge(self):
        # ss run of 2026-12-21 (before the reset synchroniser): preset 23, release at the ckr of
        # 24 ns, taken at 26 ns, first div edge at 29.977 ns against the reference's edge at 30
        # ns, cycle 7; the synchroniser's two ckr edges put it at cycle 9
        self.assertEqual(loop.first_compared(23), 9)
        self.assertEqual(loop.first_compared(15), 8)
        self.assertEqual(loop.first_compared(14), 7)


class LockPointTest(unittest.TestCase):
    def test_known_answer_and_sign(self):
        # 6.0279 GHz at fine 160 with 3.369 MHz an LSB: 8.28 LSBs down to 6 GHz (the ff bench's)
        self.assertAlmostEqual(loop.lock_point(160, 6.02792, 3.36899), 151.7126, places=3)
        self.assertAlmostEqual(loop.lock_point(88, 5.99, 2.5), 92.0, places=9)   # slow: up

    def test_no_gain_fails(self):
        for kf in (0.0, -2.5, float("nan")):
            with self.assertRaises(ValueError):
                loop.lock_point(88, 6.01, kf)


class ModelStepTest(unittest.TestCase):
    def setUp(self):
        import os
        import stat
        import tempfile
        from unittest import mock
        import model
        self.dir = tempfile.TemporaryDirectory()
        self.addCleanup(self.dir.cleanup)
        stand_in = Path(self.dir.name) / "stand_in_model"
        stand_in.write_text(STEP_STAND_IN)
        stand_in.chmod(stand_in.stat().st_mode | stat.S_IXUSR)
        for patch in (mock.patch.object(model, "MODEL", stand_in),
                      mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.dir.name, "SIGNOFF_CORNER": "tt"})):
            patch.start()
            self.addCleanup(patch.stop)
        self.p = {"f0": 1.94, "k1": 271.9, "k2": -989.3, "k3": 0.0, "kf": 2.7276}
        self.tdc = {"tdc_step_ps": 7.30926, "tdc_zero_code": 16.146,
                    "tdc_thresholds_s": list(uneven_thresholds(7.30926e-12, 16.146))}
        self.tran = -6e-12 - 96e-12 * 0.8 ** np.arange(82)

    def test_cold_start_gives_the_registers(self):
        text = loop.step_params(self.p, 15, 20e-12, 18e-12, self.tdc)
        gains, fig = loop.normalised_gains(text)
        self.assertEqual(gains, {"M24": 183, "GF": 126, "KCKF": 91})   # 22.875 x 8, 0.246 x 512
        self.assertEqual(fig["kckf"], 91)

    def test_m24_takes_nine_bits(self):
        # ff with a short TDC step reads M 33.1 codes: M24 265, over a byte; 64 codes (512) is
        # past the register's 9 bits
        text = loop.step_params(self.p, 15, 20e-12, 18e-12, self.tdc)
        gains, _ = loop.normalised_gains(text.replace("corner = tt", "corner = longm"))
        self.assertEqual(gains["M24"], 265)
        with self.assertRaises(ValueError):
            loop.normalised_gains(text.replace("corner = tt", "corner = hugem"))

    def test_failed_or_short_cold_start_fails(self):
        text = loop.step_params(self.p, 15, 20e-12, 18e-12, self.tdc)
        for corner in ("fail", "short"):
            with self.subTest(corner=corner), self.assertRaises((ValueError, KeyError)):
                loop.normalised_gains(text.replace("corner = tt", f"corner = {corner}"))

    def test_gains_must_be_the_three_registers(self):
        with self.assertRaises(ValueError):
            loop.lock_logic(15, 96.5, {"GF": 126, "KCKF": 91})

    def test_same_start_same_cycles(self):
        text = loop.step_params(self.p, 15, 20e-12, 18e-12, self.tdc)
        loop.normalised_gains(text)
        shifted = loop.step_params(self.p, 15, 20e-12, 18e-12, self.tdc, shift_s=2.5e-12)
        err, own = loop.model_step(15, 96, {"M24": 183, "GF": 126, "KCKF": 89}, self.tran, -6.5e-12, shifted)
        self.assertEqual(len(err), len(self.tran))
        self.assertAlmostEqual(err[0], self.tran[0], delta=1e-16)
        self.assertEqual(own["step_settle_ns"], 36.0)
        figures = loop.compare_step(err, self.tran, 2 * 7.30926e-12, -6.5e-12)
        self.assertAlmostEqual(figures["settle_err_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["tran_overshoot_ps"], 0.5, places=4)
        self.assertAlmostEqual(figures["overshoot_err_pct"], 0.0, places=3)
        written = (Path(self.dir.name) / "loop_model.params").read_text()
        self.assertIn("dco_kf_n = 14 15 16", written)
        self.assertIn("tdc_step_s = 7.30926e-12", written)
        # the cold start's file: the bench's thresholds as measured; the step's: shifted 2.5 ps,
        # and the final value given to the model
        th = np.array(self.tdc["tdc_thresholds_s"])
        step_file = (Path(self.dir.name) / "loop_model_step.params").read_text()
        for text_, want in ((written, th), (step_file, th + 2.5e-12)):
            line = [x for x in text_.splitlines() if x.startswith("tdc_thresholds_s")]
            self.assertEqual(len(line), 1)
            got = np.array([float(v) for v in line[0].split("=")[1].split()])
            self.assertTrue(np.allclose(got, want, rtol=0, atol=1e-17))
        self.assertIn("--final-s -6.500000e-12", (Path(self.dir.name) / "stand_in_args.txt").read_text())

    def test_garbled_thresholds_are_not_written(self):
        for th in (self.tdc["tdc_thresholds_s"][:31], self.tdc["tdc_thresholds_s"][::-1]):
            with self.assertRaises(ValueError):
                loop.step_params(self.p, 15, 20e-12, 18e-12, dict(self.tdc, tdc_thresholds_s=th))

    def test_a_model_that_starts_elsewhere_fails(self):
        text = loop.step_params(self.p, 15, 20e-12, 18e-12, self.tdc).replace("corner = tt", "corner = walk")
        loop.normalised_gains(text)
        with self.assertRaises(ValueError):
            loop.model_step(15, 96, {"M24": 183, "GF": 126, "KCKF": 89}, self.tran, -6e-12, text)


if __name__ == "__main__":
    unittest.main()
