"""Short tests of tools/fault_expect.py, the check of a planted fault's bench run."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import fault_expect  # noqa: E402

LOG = "loop bench: a message\ncorrection_ok = 0\nlocked = 0\nsettle_locked = 1\n# a table line\n"


class FaultExpectTest(unittest.TestCase):
    def run_on(self, text, *expected):
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "command.log"
            if text is not None:
                path.write_text(text)
            return fault_expect.main([str(path), *expected])

    def test_expected_figures(self):
        self.assertEqual(self.run_on(LOG, "correction_ok=0", "locked=0", "settle_locked=1"), 0)

    def test_a_figure_that_differs_or_is_missing_fails(self):
        self.assertEqual(self.run_on(LOG, "correction_ok=1"), 1)
        self.assertEqual(self.run_on(LOG.replace("locked = 0", "locked = 1"), "locked=0"), 1)
        self.assertEqual(self.run_on(LOG, "spur_dbc=-60"), 1)

    def test_missing_or_garbled_log_fails(self):
        self.assertEqual(self.run_on(None, "locked=0"), 1)
        self.assertEqual(self.run_on("", "locked=0"), 1)
        self.assertEqual(self.run_on("locked = zero\n", "locked=0"), 1)
        self.assertEqual(self.run_on("locked = 0\nlocked = 1\n", "locked=0"), 1)
        self.assertEqual(self.run_on(LOG, "locked"), 1)


if __name__ == "__main__":
    unittest.main()
