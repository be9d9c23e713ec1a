"""Short tests of benches/vcd.py on dumps written here."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vcd  # noqa: E402

DUMP = """$date today $end
$timescale 1 fs $end
$var wire 1 ! b1 $end
$var wire 1 " b0 $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000000
1"
#3000000
1!
0"
#5000000
x"
"""


class VcdTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".vcd", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_values_and_times(self):
        nodes = vcd.read(self.write(DUMP))
        times, values = nodes["b0"]
        self.assertAlmostEqual(times[1], 1e-9, delta=1e-18)  # fs ticks, not ps
        self.assertEqual(list(values), [0, 1, 0, -1])

    def test_bus_msb_first(self):
        nodes = vcd.read(self.write(DUMP))
        # at 2 ns: b1 = 0, b0 = 1 -> 1; at 4 ns: b1 = 1, b0 = 0 -> 2 (a swapped order reads 2 and 1)
        self.assertEqual(list(vcd.bus(nodes, ["b1", "b0"], [2e-9, 4e-9])), [1, 2])
        self.assertEqual(list(vcd.bus(nodes, ["b0", "b1"], [2e-9, 4e-9])), [2, 1])

    def test_unknown_bit_raises(self):
        nodes = vcd.read(self.write(DUMP))
        with self.assertRaises(ValueError):
            vcd.bus(nodes, ["b1", "b0"], [6e-9])

    def test_signed(self):
        self.assertEqual(list(vcd.signed([0, 3, 4, 7], 3)), [0, 3, -4, -1])

    def test_missing_and_garbled(self):
        with self.assertRaises(FileNotFoundError):
            vcd.read("/nonexistent/dump.vcd")
        with self.assertRaises(ValueError):
            vcd.read(self.write(DUMP.replace("$timescale 1 fs $end", "")))
        with self.assertRaises(ValueError):
            vcd.read(self.write(DUMP + "7q\n"))
        with self.assertRaises(ValueError):
            vcd.bus(vcd.read(self.write(DUMP)), ["b2"], [0.0])


if __name__ == "__main__":
    unittest.main()
