"""Short tests of benches/dither_tone.py: the dither tone from the fine word's modulator."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dither_tone as dt  # noqa: E402


class LineTest(unittest.TestCase):
    def test_known_pulse_train(self):
        # one 1 in 64 cycles, K_f 2.63 MHz: the line at f_ref / 64 is 2 pi K_f T (2/64) /
        # (2 sin(pi / 64)) = 0.02105 rad peak, -39.56 dBc
        d = np.tile([1] + [0] * 63, 1024)
        dbc, f = dt.largest_line(d, 1 / 64, 2.63e6)
        self.assertAlmostEqual(dbc, -39.56, delta=0.02)
        self.assertAlmostEqual(f, 250e6 / 64, delta=1.0)
        self.assertAlmostEqual(dt.largest_line(d, 1 / 64, 5.26e6)[0] - dbc, 6.02, delta=0.01)

    def test_worst_over_fractions_either_order(self):
        a = dt.worst_tone(2.63e6, fractions=[4, 64], cycles=4096)
        b = dt.worst_tone(2.63e6, fractions=[64, 4], cycles=4096)
        self.assertEqual(a, b)
        self.assertEqual(a[1], 4 / 256)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            dt.largest_line([1, 0, 0], 1 / 3, 2.63e6)
        with self.assertRaises(ValueError):
            dt.largest_line(np.tile([1, 0], 256), 0.5, 0.0)
        with self.assertRaises(ValueError):
            dt.dith_sequence(256, dt.lfsr_v(16))
        with self.assertRaises(ValueError):
            dt.worst_tone(2.63e6, fractions=[])


class AsBuiltTest(unittest.TestCase):
    """The model's sequence against rtl/dsm1.sv in Icarus, bit for bit."""

    CYCLES = 3000

    def rtl_sequence(self, frac):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("iverilog is missing: the sequence as built can't be read")
        with tempfile.TemporaryDirectory() as d:
            vvp = Path(d) / "tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "dsm1.sv"),
                            str(ROOT / "tests" / "cases" / "dsm1_sequence_tb.sv")], check=True, capture_output=True)
            out = subprocess.run(["vvp", "-n", str(vvp), f"+FRAC={frac}", f"+CYCLES={self.CYCLES}"],
                                 check=True, capture_output=True, text=True).stdout
        bits = [int(x) for x in out.split() if x in ("0", "1")]
        self.assertEqual(len(bits), self.CYCLES + 1)
        return np.array(bits[1:])        # dith_q is dith_d one ckr edge later

    def test_bit_for_bit(self):
        v = dt.lfsr_v(self.CYCLES)
        for frac in (4, 77, 128, 255):
            with self.subTest(frac=frac):
                self.assertTrue(np.array_equal(self.rtl_sequence(frac), dt.dith_sequence(frac, v)))


if __name__ == "__main__":
    unittest.main()
