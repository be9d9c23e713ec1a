"""The divider's operating-point lines (benches/divider.py, ic_lines) name nodes that exist.

Each .ic node of the held state is a net of the divider subcircuit or, as x<k>.<net>, an inner net
of the unit cell that instance X<k> places (analog/divider.sp and its cells). A renamed net would
otherwise leave a dynamic node without its .ic, and ngspice only warns.
"""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402


def subckts(text):
    """{name: (ports, {inner nets}, {instance: subckt})} of a SPICE text."""
    out = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        name, ports, body = m[1].lower(), m[2].split(), m[3]
        nets, inst = set(), {}
        for line in body.splitlines():
            f = line.split("$")[0].split()
            if not f or f[0].startswith("*"):
                continue
            kind = f[0][0].upper()
            if kind == "N":
                nets.update(f[1:5])
            elif kind in "CR":
                nets.update(f[1:3])
            elif kind == "X":
                nets.update(f[1:-1])
                inst[f[0].lower()] = f[-1].lower()
        out[name] = ([p.lower() for p in ports], {n.lower() for n in nets}, inst)
    return out


class IcNodes(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        text = "\n".join((ROOT / "analog" / f).read_text()
                         for f in ("div_sff.sp", "div_dff.sp", "div_cell1.sp", "div_cell.sp", "divider.sp"))
        cls.sub = subckts(text)

    def test_every_node_exists(self):
        ports, nets, inst = self.sub["divider"]
        for n in (12, 15, 16, 23, 24):
            for node in divider.held_state(n):
                parts = node.split(".")
                if len(parts) == 1:
                    self.assertIn(node, nets - set(ports), f"{node}: not an inner net of divider")
                else:
                    cell = inst.get(parts[0])
                    self.assertIsNotNone(cell, f"{node}: no instance {parts[0]} in divider")
                    cports, cnets, _ = self.sub[cell]
                    self.assertIn(parts[1], cnets - set(cports), f"{node}: not an inner net of {cell}")

    def test_a_missing_node_is_seen(self):
        ports, nets, _ = self.sub["divider"]
        self.assertNotIn("hold_q", nets)
        self.assertIn("div", ports)       # a port is the outer deck's net: never in the held state
        self.assertNotIn("div", divider.held_state(24))


if __name__ == "__main__":
    unittest.main()
