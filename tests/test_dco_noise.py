"""Short tests of the DCO noise bench's arithmetic (benches/dco_noise.py): the impulse sensitivity
and device noise summed into L(f) on known answers, the kick response read from known waveforms,
the rotation of the frozen states, the device list and its ring nodes, and garbled or missing
ngspice output."""

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import dco_noise as dn  # noqa: E402
import plot_phase_noise as plot  # noqa: E402

TWO_PI = 2 * math.pi


def sine_isf(amp, dc=0.0, points=8):
    """Gamma / q_max = dc + amp cos(phi - 2 pi i / 3) at node i, sampled at `points` phases."""
    ph = TWO_PI * (np.arange(points) + 0.3) / points
    return {x: (ph, dc + amp * np.cos(ph - TWO_PI * i / 3)) for i, x in enumerate(dn.NODES)}


def flat_noise(white, fl_p=0.0, fl_n=0.0, points=9):
    ph = list(TWO_PI * np.arange(points) / points)
    return {x: (ph, [(white, fl_p, fl_n)] * points) for x in dn.NODES}, (ph, [(0.0, 0.0)] * points)


class SumTest(unittest.TestCase):
    """L(f) = sum over nodes of mean[(Gamma / q_max)^2 S] / (2 (2 pi f)^2)."""

    def test_white_sine(self):
        # three nodes, Gamma / q_max = A cos: mean square A^2 / 2; white S at each node
        amp, white = 2.0e13, 1.0e-22
        noise, other = flat_noise(white)
        pn = dn.isf_phase_noise(sine_isf(amp), noise, other)
        want = 3 * (amp ** 2 / 2) * white / (2 * TWO_PI ** 2)      # L(f) f^2
        self.assertAlmostEqual(pn["white"] / want, 1, delta=1e-6)
        self.assertEqual(pn["flicker"], 0)
        # -89.2 dBc/Hz at 1 MHz for these numbers; a factor of 2 is 3 dB
        self.assertAlmostEqual(10 * math.log10(pn["white"] / 1e12), 10 * math.log10(want / 1e12), delta=1e-6)

    def test_flicker_through_dc(self):
        # Gamma / q_max = c0 + A cos: flicker K (S at F_NOISE times F_NOISE) enters as c0^2 K,
        # whatever its sign; the corner is c0^2 K / (A^2 / 2 S_white)
        amp, c0, white, k = 2.0e13, 1.5e12, 1.0e-22, 4.0e-17
        noise, other = flat_noise(white, fl_p=k / dn.F_NOISE)
        for sign in (1, -1):
            pn = dn.isf_phase_noise(sine_isf(amp, sign * c0), noise, other)
            self.assertAlmostEqual(pn["flicker"] / (3 * c0 ** 2 * k / (2 * TWO_PI ** 2)), 1, delta=1e-6)
            want_corner = c0 ** 2 * k / ((amp ** 2 / 2 + c0 ** 2) * white)
            self.assertAlmostEqual(pn["corner_hz"] / want_corner, 1, delta=1e-6)

    def test_cyclostationary_flicker(self):
        # no dc, flicker only while the node's Gamma is positive (|phi - phase_i| < pi / 2):
        # mean(Gamma sqrt(K)) = A sqrt(K0) / pi; with the gate on the other half, the same value
        # with the opposite sign, so the same power; with K on all the cycle, nothing
        amp, k0, pts = 2.0e13, 4.0e-17, 720
        ph = TWO_PI * (np.arange(pts) + 0.5) / pts
        for half in (1, -1):
            noise = {}
            for i, x in enumerate(dn.NODES):
                on = half * np.cos(ph - TWO_PI * i / 3) > 0
                noise[x] = (list(ph), [(1e-22, k0 / dn.F_NOISE if o else 0.0, 0.0) for o in on])
            pn = dn.isf_phase_noise(sine_isf(amp), noise, (list(ph), [(0.0, 0.0)] * pts), grid_points=pts)
            want = 3 * (amp * math.sqrt(k0) / math.pi) ** 2 / (2 * TWO_PI ** 2)
            self.assertAlmostEqual(pn["flicker"] / want, 1, delta=0.01)
        noise, other = flat_noise(1e-22, fl_p=k0 / dn.F_NOISE)
        self.assertLess(dn.isf_phase_noise(sine_isf(amp), noise, other)["flicker"], 1e-9 * want)

    def test_other_weighted_by_the_mean_sensitivity(self):
        # the three nodes' sine sensitivities cancel in their mean: the other devices' white noise
        # reaches only through the dc
        amp, c0, w = 2.0e13, 1.0e12, 1.0e-21
        noise, _ = flat_noise(0.0)
        ph = list(TWO_PI * np.arange(9) / 9)
        pn = dn.isf_phase_noise(sine_isf(amp, c0), noise, (ph, [(w, 0.0)] * 9))
        self.assertAlmostEqual(pn["white_other"] / (c0 ** 2 * w / (2 * TWO_PI ** 2)), 1, delta=1e-6)

    def test_l_dbc(self):
        pn = {"white": 1e3, "flicker": 1e3 * 2e5}
        self.assertAlmostEqual(dn.l_dbc(pn, 1e6), 10 * math.log10(1e3 / 1e12 * 1.2), delta=1e-9)

    def test_too_few_points(self):
        with self.assertRaises(ValueError):
            dn.fourier_fit([0.1, 0.2, 0.3], [1, 2, 3])
        noise, other = flat_noise(1e-22, points=2)
        with self.assertRaises(ValueError):
            dn.isf_phase_noise(sine_isf(1e13), noise, other)


class RotateTest(unittest.TestCase):
    def test_states_renamed(self):
        phases = [0.0, 0.5, 1.0]
        noise = [{x: (k * 10 + i, 0.0, 0.0) for i, x in enumerate(dn.NODES)} for k in range(3)]
        other = [(k, 0.0) for k in range(3)]
        by_node, oth = dn.rotate(phases, noise, other)
        for i, x in enumerate(dn.NODES):
            ph, vals = by_node[x]
            got = dict(zip(np.round(ph, 9), vals))
            for k, theta in enumerate(phases):
                for j in range(3):
                    # the stage driving node i, a third of a cycle on: what node i + j saw
                    self.assertEqual(got[round(theta + TWO_PI * j / 3, 9)][0], k * 10 + (i + j) % 3)
        self.assertEqual(len(oth[0]), 9)


class KickResponseTest(unittest.TestCase):
    """Sine phases at 6 GHz; each kicked copy's phase steps by a known amount a quarter period after
    each kick: the kick's shift and phase come back, a lead as a positive shift."""

    def test_known_steps(self):
        f = 6.0e9
        T = 1 / f
        times = dn.kick_times(f / 1e9)
        t = np.arange(0, (times[-1] + 2.2 / (f / 1e9)) * 1e-9, 0.05e-12)
        steps = {"a": 0.02, "b": -0.015, "c": 0.01}
        wave = {"vd": np.full_like(t, 0.68)}
        for i, x in enumerate(dn.NODES):
            wave[f"q_{x}"] = 0.34 + 0.3 * np.sin(TWO_PI * f * t - TWO_PI * i / 3)
        for c in dn.NODES:
            psi = np.zeros_like(t)
            for k, tk in enumerate(times):
                psi += steps[c] * (1 + 0.1 * k) * (t > tk * 1e-9 + T / 4)
            for i, x in enumerate(dn.NODES):
                wave[f"k{c}_{x}"] = 0.34 + 0.3 * np.sin(TWO_PI * f * t - TWO_PI * i / 3 + psi)
        resp, period, rise = dn.kick_response(t, wave, times, f / 1e9, 0.34)
        self.assertAlmostEqual(period / T, 1, delta=1e-6)
        for c in dn.NODES:
            ph, sh = resp[c]
            for k in range(len(times)):
                self.assertAlmostEqual(sh[k], steps[c] * (1 + 0.1 * k), delta=2e-4)
            # phase 0 at the quiet a's rising mid-level crossing, t = n T
            centre = (dn.KICK_RISE_PS + dn.KICK_TOP_PS / 2) * 1e-12
            want = [TWO_PI * (((tk * 1e-9 + centre) * f) % 1) for tk in times]
            for got, w in zip(ph, want):
                self.assertAlmostEqual(math.cos(got - w), 1, delta=1e-4)

    def test_missing_edges_fail(self):
        f = 6.0e9
        times = dn.kick_times(6.0)
        t = np.arange(0, (times[-1] + 0.4) * 1e-9, 0.1e-12)
        wave = {"vd": np.full_like(t, 0.68)}
        for i, x in enumerate(dn.NODES):
            wave[f"q_{x}"] = 0.34 + 0.3 * np.sin(TWO_PI * f * t - TWO_PI * i / 3)
            for c in dn.NODES:
                wave[f"k{c}_{x}"] = wave[f"q_{x}"].copy()
        wave["kb_a"][t > 0.6e-9] = 0.0            # the kicked ring stops
        with self.assertRaises(ValueError):
            dn.kick_response(t, wave, times, 6.0, 0.34)


class DeviceTest(unittest.TestCase):
    def test_ring_nodes(self):
        cases = {"xdco.xu1_2.npa1": "b", "xdco.xu0_0.nnc2": "a", "xdco.xu3_7.npe2": "c", "xdco.xu2_1.nne1": "b",
                 "xdco.npbe3": "a", "xdco.nnbo1": "b", "xdco.xf7b.nfd3": "c", "xdco.xf6c.nfe1": "a",
                 "xdco.xf4.nfd1": "b", "xdco.xfd.nfd2": "b", "xdco.xtout.np1": None, "xdco.xdb.nn2": None,
                 "xdco.xu0_0.npg1": None, "xdco.xu0_0.nni": None}
        for path, node in cases.items():
            self.assertEqual(dn.ring_node(path), node, path)

    def test_flattened_names(self):
        text = (".subckt inner a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=2\nR1 a b 1k\n.ends inner\n"
                ".subckt outer x y\nXi x y inner\nNp2 x y x x pmos_lvt l=20n\n+ nfin=3\n.ends outer\n")
        devs = dn.devices(dn._subcircuits([text]), "outer", "xn")
        self.assertEqual(devs, [("n.xn.xi.nm1", "nmos_lvt"), ("r.xn.xi.r1", "res"), ("n.xn.np2", "pmos_lvt")])
        with self.assertRaises(ValueError):
            dn.devices(dn._subcircuits([text]), "missing", "xn")


class OutputTest(unittest.TestCase):
    DEVS = [("n.xn.xdco.xu0_0.npc1", "pmos_lvt"), ("n.xn.xdco.xu0_0.nnc1", "nmos_lvt"), ("n.xn.xbias.nh", "pmos_lvt")]

    def text(self, total=math.sqrt(6e-22), points=1):
        lines = []
        for k in range(points):
            lines += [f"point = {k}", f"onoise_spectrum = {total:.10e}",
                      "onoise_n.xn.xdco.xu0_0.npc1 = 1.0e-11", "onoise_n.xn.xdco.xu0_0.npc1_1overf = 0.6e-11",
                      "onoise_n.xn.xdco.xu0_0.nnc1 = 1.0e-11", "onoise_n.xn.xdco.xu0_0.nnc1_1overf = 0.8e-11",
                      "onoise_n.xn.xbias.nh = 2.0e-11", "onoise_n.xn.xbias.nh_1overf = 1.0e-11"]
        return "\n".join(lines) + "\n"

    def test_split(self):
        values = dn.read_noise_log(self.text(), 1)[0]
        nodes, other = dn.node_noise(values, self.DEVS)
        self.assertAlmostEqual(nodes["a"][0], 2e-22 - 0.36e-22 - 0.64e-22, delta=1e-30)
        self.assertAlmostEqual(nodes["a"][1], 0.36e-22, delta=1e-30)
        self.assertAlmostEqual(nodes["a"][2], 0.64e-22, delta=1e-30)
        self.assertEqual(nodes["b"], (0.0, 0.0, 0.0))
        self.assertAlmostEqual(other[0], 3e-22, delta=1e-30)
        self.assertAlmostEqual(other[1], 1e-22, delta=1e-30)

    def test_garbled_or_missing(self):
        with self.assertRaises(ValueError):
            dn.read_noise_log(self.text(points=1), 2)                      # a point missing
        with self.assertRaises(ValueError):
            dn.read_noise_log(self.text().replace("= 1.0e-11", "= 1.0x-11", 1), 1)
        with self.assertRaises(ValueError):
            dn.read_noise_log(self.text().replace("onoise_spectrum", "onoise_spectrun"), 1)
        with self.assertRaises(ValueError):
            dn.read_noise_log("", 1)
        values = dn.read_noise_log(self.text(), 1)[0]
        del values["onoise_n.xn.xbias.nh_1overf"]
        with self.assertRaises(ValueError):
            dn.node_noise(values, self.DEVS)                             # a device missing
        values = dn.read_noise_log(self.text(total=math.sqrt(9e-22)), 1)[0]
        with self.assertRaises(ValueError):
            dn.node_noise(values, self.DEVS)                             # parts short of the total


class PlotInputTest(unittest.TestCase):
    """The plot reads the model's spectra and parameter file; a missing or garbled one fails."""

    def test_spectrum(self):
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "jitter_all.txt"
            rows = [f"{1e4 * 1.2 ** k:.6g} {-90 - k:.4f}" for k in range(20)]
            path.write_text("# f_hz L_dbc_hz\n" + "\n".join(rows) + "\n")
            got = plot.read_spectrum(path)
            self.assertEqual(len(got), 20)
            self.assertAlmostEqual(got[3][1], -93)
            path.write_text("# f_hz L_dbc_hz\n" + "\n".join(rows[:5] + ["1e5 -9O.0"] + rows[5:]) + "\n")
            with self.assertRaises(ValueError):
                plot.read_spectrum(path)
            path.write_text("# f_hz L_dbc_hz\n" + "\n".join(rows[:4]) + "\n")
            with self.assertRaises(ValueError):
                plot.read_spectrum(path)
            with self.assertRaises(ValueError):
                plot.read_spectrum(Path(tmp) / "jitter_tdc.txt")
            params = Path(tmp) / "model.params"
            params.write_text("dco_pn_dbc_1mhz = -89.5   # estimate\ndco_flicker_corner_hz = 1.8e5\n")
            self.assertEqual(plot.free_running(params), (-89.5, 1.8e5))
            params.write_text("dco_pn_dbc_1mhz = none\ndco_flicker_corner_hz = none\n")
            with self.assertRaises(ValueError):
                plot.free_running(params)


if __name__ == "__main__":
    unittest.main()
