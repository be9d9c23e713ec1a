"""Short tests of the loop model (build/model/adpll_model, built by `make`): the DCO law and the
divider's count, the TDC's quantiser and sign wrap, the loop's gains against the sampled loop's
difference equation, the DCO noise through the jitter integrator, free-running and in the locked
loop, and bad parameter files."""

import math
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "adpll_model"
CASES = ROOT / "tests" / "cases"
LINEAR = CASES / "model_linear.params"
F_REF = 250e6
T_REF = 1 / F_REF


def run(params, task, *args, check=True):
    """Runs the model; returns ({name: value}, completed process)."""
    if not MODEL.exists():
        raise AssertionError(f"{MODEL} is not built (make)")
    p = subprocess.run([str(MODEL), str(params), task, *map(str, args)], capture_output=True,
                       text=True, timeout=600)
    if check and p.returncode != 0:
        raise AssertionError(f"adpll_model {task} failed ({p.returncode}): {p.stderr}")
    figures = {}
    for line in p.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if not eq:
            raise AssertionError(f"not a `name = value` line: {line!r}")
        figures[name] = float(value)
    return figures, p


def read_params(path):
    out = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            key, _, value = line.partition("=")
            out[key.strip()] = value.split()
    return out


class DcoDividerTest(unittest.TestCase):
    """The linear file's law: f(n, m) = 2.11774 GHz + 240 MHz n + 2.2 MHz m."""

    def law(self, n, m):
        return 2.11774e9 + 240e6 * n + 2.2e6 * m

    def test_count_and_period(self):
        for n_units, fine, ratio in ((15, 100, 24), (5, 40, 12), (20, 200, 17)):
            f = self.law(n_units, fine)
            fig, _ = run(LINEAR, "open", "--coarse", n_units, "--fine", fine, "--n", ratio, "--cycles", 400)
            self.assertAlmostEqual(fig["f_dco_hz"] / f, 1, delta=1e-9)
            self.assertAlmostEqual(fig["dco_cycles_per_div"], ratio, delta=1e-6)
            self.assertAlmostEqual(fig["div_period_s"] * f / ratio, 1, delta=1e-9)

    def test_law_file_is_read(self):
        # the same code on the tt file (quadratic law, K_f 2.63 MHz): 1.92 GHz + 272.8 MHz x 15
        # - 1.03 MHz x 225 + 2.63 MHz x 89
        fig, _ = run(CASES / "model_tt.params", "open", "--coarse", 15, "--fine", 89, "--n", 24)
        f = 1.92e9 + 272.8e6 * 15 - 1.03e6 * 225 + 2.63e6 * 89
        self.assertAlmostEqual(fig["f_dco_hz"] / f, 1, delta=1e-9)


    def test_fine_gain_between_and_beyond(self):
        # K_f measured at n = 7 (2.0 MHz) and 23 (3.0 MHz): linear between, held beyond
        text = LINEAR.read_text().replace("dco_kf_n = 15", "dco_kf_n = 7 23").replace(
            "dco_kf_hz = 2.2e6", "dco_kf_hz = 2.0e6 3.0e6")
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "kf.params"
            path.write_text(text)
            for n_units, kf in ((3, 2.0e6), (7, 2.0e6), (15, 2.5e6), (19, 2.75e6), (23, 3.0e6), (30, 3.0e6)):
                fig, _ = run(path, "open", "--coarse", n_units, "--fine", 200, "--n", 24)
                want = 2.11774e9 + 240e6 * n_units + kf * 200
                self.assertAlmostEqual(fig["f_dco_hz"] / want, 1, delta=1e-9, msg=f"n = {n_units}")


class TdcTest(unittest.TestCase):
    """A DCO 0.3 % slow at N = 24: div drifts late by about 12.5 ps a reference cycle, through the
    TDC's line into saturation and past T_ref / 2, where the sign wraps."""

    def test_quantiser_and_wrap(self):
        with tempfile.TemporaryDirectory() as tmp:
            trace = Path(tmp) / "open.txt"
            run(LINEAR, "open", "--coarse", 15, "--fine", 120, "--n", 24, "--cycles", 400, "--out", trace)
            rows = [line.split() for line in trace.read_text().splitlines()[1:]]
        step, zero = 6.66667e-12, 16.0
        dts = [float(r[1]) for r in rows]
        ones = [int(r[2]) for r in rows]
        self.assertGreater(len(rows), 300)
        for dt, q in zip(dts, ones):
            want = min(32, max(0, math.floor(zero + dt / step + 0.5)))
            self.assertEqual(q, want, f"div - ref {dt:.4e} s")
            self.assertTrue(-T_REF / 2 < dt <= T_REF / 2)
        # late and growing: the line saturates full, then the sign wraps to early and empty
        self.assertGreater(dts[5], dts[0])
        wraps = [i for i in range(1, len(dts)) if dts[i] < dts[i - 1] - T_REF / 2]
        self.assertTrue(wraps, "no sign wrap seen")
        i = wraps[0]
        self.assertEqual(ones[i - 1], 32)
        self.assertEqual(ones[i], 0)
        self.assertGreater(dts[i - 1], T_REF / 2 - 20e-12)
        self.assertLess(dts[i], -T_REF / 2 + 20e-12)

    def test_measured_thresholds(self):
        # 32 thresholds a step apart about 0, but the bin of 16 ones (e = 0) widened to 4 steps:
        # a DCO 0.05 % slow (fine 127) drifts div about 2 ps a cycle late through the line from
        # about 0, one 0.06 % fast (fine 130) early; every cycle's ones must be the thresholds below
        # its div - ref (plus the offset), on both sides of the wide bin
        step = 6.66667e-12
        th = [(k - 15.5) * step + (3 * step if k >= 16 else 0.0) for k in range(32)]
        offset = 1.5e-12
        text = LINEAR.read_text().replace("tdc_offset_s = 0", f"tdc_offset_s = {offset}")
        text += "tdc_thresholds_s = " + " ".join(f"{t:.6e}" for t in th) + "\n"
        with tempfile.TemporaryDirectory() as tmp:
            path, trace = Path(tmp) / "th.params", Path(tmp) / "open.txt"
            path.write_text(text)
            rows = []
            for fine in (127, 130):
                run(path, "open", "--coarse", 15, "--fine", fine, "--n", 24, "--cycles", 200, "--out", trace)
                rows += [line.split() for line in trace.read_text().splitlines()[1:]]
        seen = set()
        for r in rows:
            dt, ones = float(r[1]), int(r[2])
            want = sum(t < dt + offset for t in th)
            self.assertEqual(ones, want, f"div - ref {dt:.4e} s")
            if th[14] < dt + offset <= th[15]:
                seen.add(15)
            elif th[15] < dt + offset <= th[16] - 2 * step:
                seen.add("16 low")
            elif th[16] - 2 * step < dt + offset <= th[16]:
                seen.add("16 high")
            elif th[16] < dt + offset <= th[17]:
                seen.add(17)
        # the wide bin read 16 across its whole width, and its neighbours 15 and 17
        self.assertEqual(seen, {15, "16 low", "16 high", 17})

    def test_garbled_thresholds_refused(self):
        good = [(k - 15.5) * 6.66667e-12 for k in range(32)]
        for values, word in ((good[:31], "32 thresholds"), (good[:16] + [good[15]] + good[17:], "rise"),
                             (good[:20] + [good[21], good[20]] + good[22:], "rise"),
                             (good[:31] + ["nan"], "not a number"), (good[:31] + ["7x-12"], "not a number")):
            text = LINEAR.read_text() + "tdc_thresholds_s = " + " ".join(
                v if isinstance(v, str) else f"{v:.6e}" for v in values) + "\n"
            with tempfile.TemporaryDirectory() as tmp:
                path = Path(tmp) / "bad.params"
                path.write_text(text)
                _, p = run(path, "open", "--coarse", 15, "--fine", 100, "--n", 24, check=False)
            self.assertNotEqual(p.returncode, 0, word)
            self.assertIn("tdc_thresholds_s", p.stderr)
            self.assertIn(word, p.stderr)


def sampled_loop_step(a, b, cycles=256):
    """The sampled loop L(z) = z^-2 (1 + z^-1)/2 / (1 - z^-1) (a + b / (1 - z^-1)): the output's
    phase after a unit reference phase step at cycle 0. The code made from the error at cycle k
    takes effect 1.5 cycles later, so the phase gained from cycle k-1 to k is half the codes
    made at k-2 and k-3."""
    y, u, integ = [0.0] * cycles, [0.0] * cycles, 0.0
    for k in range(cycles):
        if k:
            y[k] = y[k - 1] + 0.5 * ((u[k - 2] if k >= 2 else 0) + (u[k - 3] if k >= 3 else 0))
        e = 1 - y[k]
        integ += b * e
        u[k] = a * e + integ
    return y


class LoopGainTest(unittest.TestCase):
    """The model's loop, in lock at N = 24 with g = 0.22 and GF written as 0.22 (113) with
    NORM_OFF after the cold start: the filter gives a = 0.14, b = 0.004. Reference phase steps of
    8 TDC steps, both ways, averaged."""

    def test_reference_itself(self):
        y = sampled_loop_step(0.14, 0.004)
        self.assertAlmostEqual(max(y) - 1, 0.144, delta=0.002)
        # a factor of 2 in the gain moves the overshoot and its cycle
        y2 = sampled_loop_step(0.28, 0.008)
        self.assertGreater(max(y2) - 1, 0.18)
        self.assertLess(y2.index(max(y2)), 12)

    def test_phase_step_overshoot(self):
        y = sampled_loop_step(0.14, 0.004)
        fig, _ = run(LINEAR, "response", "--n", 24, "--gf", 113, "--step-s", 53.3e-12, "--seeds", 8)
        self.assertAlmostEqual(fig["overshoot"], max(y) - 1, delta=0.02)
        self.assertLessEqual(abs(fig["peak_cycle"] - y.index(max(y))), 3)
        # the sampled loop's bandwidth and peaking (9.7 MHz, 1.3 dB)
        self.assertAlmostEqual(fig["bw_mhz"], 9.70, delta=0.5)
        self.assertAlmostEqual(fig["peaking_db"], 1.31, delta=0.3)


class NoiseTest(unittest.TestCase):
    """The free-running DCO with white FM of -80 dBc/Hz at 1 MHz (6 GHz): its time error through
    the jitter integrator gives L(f) = -80 dBc/Hz - 20 log(f / 1 MHz) and the jitter of
    sigma^2 = 2 L(1 MHz) (1 MHz)^2 / (2 pi 6 GHz)^2 (1/f1 - 1/f2)."""

    def test_white_fm(self):
        fig, _ = run(LINEAR, "noise", "--seed", 3)
        f_c = fig["f_dco_hz"]
        # L scales as f^2 from its 6 GHz figure (the time-error diffusion c is the oscillator's)
        want_1m = -80 + 20 * math.log10(f_c / 6e9)
        self.assertLess(abs(10 ** ((fig["pn_1mhz_dbc"] - want_1m) / 10) - 1), 0.10)
        self.assertLess(abs(10 ** ((fig["pn_10mhz_dbc"] - (want_1m - 20)) / 10) - 1), 0.10)
        var = 2 * 1e-8 * 1e12 / (2 * math.pi * 6e9) ** 2 * (1 / 1e6 - 1 / 100e6)
        self.assertLess(abs(fig["jitter_1m_100m_ps"] / (math.sqrt(var) * 1e12) - 1), 0.10)

    def test_flicker_raises_low_offsets(self):
        # tt file: -90 dBc/Hz white with a 1 MHz flicker corner: +3 dB at 1 MHz, +0.4 dB at 10 MHz
        fig, _ = run(CASES / "model_tt.params", "noise", "--seed", 3)
        want_1m = -90 + 20 * math.log10(fig["f_dco_hz"] / 6e9) + 10 * math.log10(2)
        self.assertAlmostEqual(fig["pn_1mhz_dbc"], want_1m, delta=0.6)

    def test_no_noise_file_refused(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "quiet.params"
            text = LINEAR.read_text().replace("dco_pn_dbc_1mhz = -80", "dco_pn_dbc_1mhz = none")
            path.write_text(text)
            _, p = run(path, "noise", check=False)
            self.assertNotEqual(p.returncode, 0)


class JitterTest(unittest.TestCase):
    """The locked loop at 6 GHz (task jitter). Far above the loop's bandwidth the closed loop leaves
    the DCO's noise alone: the white FM of -80 dBc/Hz reads as the free-running textbook
    L(f) = L(1 MHz) (1 MHz / f)^2, sampled once a reference cycle (f replaced by
    sin(pi f / f_ref) f_ref / pi, the held random walk's own spectrum); far inside it the loop
    takes the DCO's noise out. The split's runs name their figures, and a file without DCO noise
    refuses the runs that need it."""

    def spectrum(self, params, sources, cycles=1 << 19):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "spectrum.txt"
            fig, _ = run(params, "jitter", "--sources", sources, "--cycles", cycles, "--spectrum", path)
            rows = [tuple(map(float, line.split())) for line in path.read_text().splitlines()[1:]]
        if not rows:
            raise AssertionError("empty spectrum")
        return fig, rows

    def test_far_above_and_far_inside_the_bandwidth(self):
        fig, rows = self.spectrum(LINEAR, "dco")
        def free(f):
            return -80 - 20 * math.log10(math.sin(math.pi * f / F_REF) * F_REF / math.pi / 1e6)
        far = [l - free(f) for f, l in rows if f > 50e6]
        self.assertGreater(len(far), 10)
        self.assertLess(abs(sum(far) / len(far)), 1.0)
        inside = [l - free(f) for f, l in rows if 80e3 < f < 125e3]
        self.assertLess(max(inside), -20)
        # the figure is the spectrum's integral from 10 kHz to 100 MHz: not the free-running
        # DCO's (its random walk alone gives 2 L(1 MHz) (1 MHz)^2 / (2 pi 6 GHz)^2 / 10 kHz)
        free_var = 2 * 1e-8 * 1e12 / (2 * math.pi * 6e9) ** 2 * (1 / 10e3 - 1 / 100e6)
        self.assertLess(fig["jitter_dco_ps"], 0.2 * math.sqrt(free_var) * 1e12)
        self.assertGreater(fig["jitter_dco_ps"], 0.1)

    def test_split_names_and_refusals(self):
        for src, name in (("all", "jitter_ps"), ("dco", "jitter_dco_ps"), ("dither", "jitter_dither_ps")):
            fig, _ = run(LINEAR, "jitter", "--sources", src, "--cycles", 1 << 16)
            self.assertIn(name, fig)
            self.assertGreater(fig[name], 0)
        # the TDC alone has no random source: no jitter figure, its lines as spurs, the same with
        # any seed
        fig1, _ = run(LINEAR, "jitter", "--sources", "tdc", "--cycles", 1 << 16, "--seed", 1)
        fig2, _ = run(LINEAR, "jitter", "--sources", "tdc", "--cycles", 1 << 16, "--seed", 5)
        self.assertFalse([k for k in fig1 if k.startswith("jitter")])
        for k in (1, 2, 3):
            self.assertIn(f"tdc_spur{k}_dbc", fig1)
            self.assertTrue(0.01 <= fig1[f"tdc_spur{k}_mhz"] <= 100)
        self.assertGreaterEqual(fig1["tdc_spur1_dbc"], fig1["tdc_spur2_dbc"])
        self.assertGreaterEqual(fig1["tdc_spur2_dbc"], fig1["tdc_spur3_dbc"])
        self.assertEqual(fig1["tdc_spur1_dbc"], fig2["tdc_spur1_dbc"])
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "quiet.params"
            path.write_text(LINEAR.read_text().replace("dco_pn_dbc_1mhz = -80", "dco_pn_dbc_1mhz = none"))
            for src in ("all", "dco"):
                _, p = run(path, "jitter", "--sources", src, "--cycles", 1 << 16, check=False)
                self.assertNotEqual(p.returncode, 0)
            run(path, "jitter", "--sources", "tdc", "--cycles", 1 << 16)
        _, p = run(LINEAR, "jitter", "--sources", "ref", check=False)
        self.assertNotEqual(p.returncode, 0)


class BenchJitterTest(unittest.TestCase):
    """The model bench's side of the split: the task list and the figures each must print."""

    def setUp(self):
        import sys
        sys.path.insert(0, str(ROOT / "benches"))
        import model as bench
        self.bench = bench

    def test_tasks(self):
        tasks = self.bench.JITTER_TASKS
        self.assertEqual(sorted(tasks), ["jitter_all", "jitter_dco", "jitter_dither", "jitter_tdc"])
        self.assertEqual(tasks["jitter_all"][1], ["jitter_ps"])
        for src in ("dco", "dither", "tdc"):
            args = tasks[f"jitter_{src}"][0]
            self.assertEqual(args[args.index("--sources") + 1], src)
            self.assertEqual(args[args.index("--seed") + 1], tasks["jitter_all"][0][3])
        self.assertEqual(tasks["jitter_tdc"][1], ["tdc_spur1_dbc", "tdc_spur1_mhz"])


class ParamFileTest(unittest.TestCase):
    def bad(self, text, word):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "bad.params"
            path.write_text(text)
            _, p = run(path, "open", "--coarse", 15, "--fine", 100, "--n", 24, check=False)
        self.assertNotEqual(p.returncode, 0)
        self.assertEqual(p.stdout, "")
        self.assertIn(word, p.stderr)

    def lines(self):
        return LINEAR.read_text().splitlines()

    def test_good_file_reads(self):
        run(LINEAR, "open", "--coarse", 15, "--fine", 100, "--n", 24)

    def test_missing_file(self):
        _, p = run(CASES / "no_such.params", "cold", check=False)
        self.assertNotEqual(p.returncode, 0)
        self.assertIn("no_such.params", p.stderr)

    def test_missing_key(self):
        self.bad("\n".join(l for l in self.lines() if not l.startswith("tdc_step_s")), "tdc_step_s")

    def test_unknown_key(self):
        self.bad("\n".join(self.lines() + ["tdc_gain = 3"]), "tdc_gain")

    def test_repeated_key(self):
        self.bad("\n".join(self.lines() + ["units = 32"]), "units")

    def test_garbled_number(self):
        self.bad("\n".join(l if not l.startswith("tdc_step_s") else "tdc_step_s = 6.6x-12"
                           for l in self.lines()), "6.6x-12")

    def test_wrong_count(self):
        self.bad("\n".join(l if not l.startswith("dco_f0_hz") else "dco_f0_hz = 2e9 240e6 0"
                           for l in self.lines()), "dco_f0_hz")
        self.bad("\n".join(l if not l.startswith("dco_kf_hz") else "dco_kf_hz = 2.2e6 2.3e6"
                           for l in self.lines()), "dco_kf_hz")

    def test_span_garbled_or_missing(self):
        for span in ("dco_span_n = 0", "dco_span_n = 20 10", "dco_span_n = 0 33", "dco_span_n = 1.5 20"):
            self.bad("\n".join(l if not l.startswith("dco_span_n") else span for l in self.lines()), "dco_span_n")
        self.bad("\n".join(l for l in self.lines() if not l.startswith("dco_span_n")), "dco_span_n")

    def test_code_outside_the_span_is_refused(self):
        # the law fitted over 10 .. 20: code 15 runs, 9 and 21 are refused with the span named
        text = "\n".join(l if not l.startswith("dco_span_n") else "dco_span_n = 10 20" for l in self.lines())
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "span.params"
            path.write_text(text)
            run(path, "open", "--coarse", 15, "--fine", 100, "--n", 24)
            for n_units in (9, 21):
                _, p = run(path, "open", "--coarse", n_units, "--fine", 100, "--n", 24, check=False)
                self.assertNotEqual(p.returncode, 0, msg=f"n = {n_units}")
                self.assertIn("outside the law's fitted span 10 .. 20", p.stderr)

    def test_no_equals(self):
        self.bad("\n".join(self.lines() + ["corner tt"]), "key = value")

    def test_empty_file(self):
        self.bad("", "missing key")

    def test_unknown_task_and_option(self):
        _, p = run(LINEAR, "spin", check=False)
        self.assertNotEqual(p.returncode, 0)
        _, p = run(LINEAR, "open", "--coarse", 15, "--fine", 100, "--n", 24, "--speed", 2, check=False)
        self.assertNotEqual(p.returncode, 0)
        self.assertIn("--speed", p.stderr)


class StepStartTest(unittest.TestCase):
    """The step task starts at the coarse and fine codes given (the settling run's preset), after
    the logic's reset has left units on: its first line carries them (the run itself may then
    slip cycles far from 6 GHz: only its start is read)."""

    def test_starts_at_preset(self):
        for coarse, fine in ((15, 96), (3, 200), (28, 40)):
            with tempfile.TemporaryDirectory() as d:
                out = Path(d) / "step.txt"
                run(CASES / "model_tt.params", "step", "--coarse", coarse, "--fine", fine, "--phase-s", -1e-11,
                    "--final-s", 0, "--cycles", 40, "--gf", 113, "--kckf", 89, "--out", out, check=False)
                first = out.read_text().splitlines()[1].split()
                self.assertEqual((int(first[4]), int(first[3])), (coarse, fine))


class StepGainTest(unittest.TestCase):
    """The step task runs on the GF it is given from its first update, as the run's logic does
    from reset: at ss (g_f 0.12) the geared proportional gain is capped at 263 x 24 / 4096 = 1.54
    LSB a code, against 2 x 0.14 / 0.24 = 1.17 with GF 123, so the first move for the same error
    is about 1.3 times larger with GF 63."""

    def first_move(self, gf):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "step.txt"
            run(CASES / "model_ss_bench.params", "step", "--coarse", 23, "--fine", 101, "--phase-s", -74e-12,
                "--final-s", 0, "--cycles", 46, "--gf", gf, "--kckf", 95, "--out", out)
            rows = [line.split() for line in out.read_text().splitlines()[1:]]
            e, fine = int(rows[0][2]), [int(r[3]) for r in rows]
            return e, fine[1] - fine[0]

    def test_the_given_gain_acts_at_once(self):
        (e63, m63), (e123, m123) = self.first_move(63), self.first_move(123)
        self.assertEqual(e63, e123)
        self.assertLess(e63, 0)
        self.assertLess(m63, 0)                       # the right sign: a late reference slows the DCO
        self.assertGreater(m63 / m123, 1.15)
        self.assertLess(m63 / m123, 1.5)


class DitherSeedTest(unittest.TestCase):
    """The seed sets the modulator's dither as well as the DCO's noise: on the ff bench file (no
    DCO noise) the same seed repeats its trajectory cycle for cycle, and two seeds give two."""

    def trace(self, seed):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "step.txt"
            run(CASES / "model_ff_bench.params", "step", "--coarse", 10, "--fine", 140, "--phase-s", 0,
                "--final-s", 0, "--cycles", 300, "--seed", seed, "--out", out)
            return out.read_text()

    def test_seeds(self):
        one = self.trace(1)
        self.assertEqual(len(one.splitlines()), 301)
        self.assertTrue(one == self.trace(1), "seed 1 did not repeat its trajectory")
        self.assertTrue(one != self.trace(2), "seeds 1 and 2 gave the same trajectory")


class SelfTest(unittest.TestCase):
    """The model's own pieces that pick a worst, walk the N pairs and read a transfer."""

    def test_selftest(self):
        fig, p = run(LINEAR, "selftest")
        self.assertEqual(fig["selftest_failures"], 0, p.stderr)
        self.assertGreater(fig["selftest_checks"], 5)


if __name__ == "__main__":
    unittest.main()
