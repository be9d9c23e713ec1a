"""Every transistor in analog/*.sp carries its source/drain junction areas and perimeters.

The kit's cards (bulkmod = 1) give a device no junction capacitance unless its line carries asej,
adej, psej and pdej. The rule (doc/sizing/junctions.md): a diffusion region is K fins x 27 nm wide
and 25 nm long at a stack's end (every node with a contact), or 34 nm long between two gates; the
uncontacted inner node of a stack (the channel ends of two devices of one type and nothing else on
it: no gate, bulk, port, instance or element but a wire load Cw_*) is one such 34 nm region, split
half to each of its two devices, each half as wide as its own device's fins.
"""

import ast
import operator
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FIN_PITCH = 27e-9      # FIN.S.1: a fin's share of the diffusion's width
L_END = 25e-9          # GATE.ACTIVE.EX.2: the diffusion past a stack's last gate
L_INNER = 34e-9        # GATE.S.1 - GATE.W.1: the diffusion between two gates
TOLERANCE = 0.01
KEYS = ("asej", "adej", "psej", "pdej")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.I)
OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
       ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text):
    """A plain SPICE number (scale suffix allowed, nothing after it), else ValueError."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def value(text, params):
    """A number, or a brace expression of numbers and the subcircuit's parameters."""
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPS:
            return OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPS:
            return OPS[type(node.op)](walk(node.operand))
        raise ValueError(f"cannot evaluate {text}")
    try:
        return walk(ast.parse(text[1:-1], mode="eval"))
    except SyntaxError:
        raise ValueError(f"cannot evaluate {text}") from None


def lines(text):
    """Whole lines as ngspice reads them: end-of-line comments dropped first, then continuations
    joined; [(first line number, words)]."""
    out = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line[0] == "*":
            continue
        words = re.findall(r"(?:\{[^}]*\}|\S)+", re.sub(r"\s*=\s*", "=", line))
        if words[0].startswith("+"):
            if out:
                out[-1][1].extend(w for w in [words[0][1:], *words[1:]] if w)
            continue
        out.append((number_, words))
    return out


class Subckt:
    def __init__(self, name, ports, params):
        self.name, self.ports, self.params = name, ports, params
        self.devices = []        # (line, name, [d, g, s, b], model, {key: [texts]})
        self.others = []         # nodes of every other terminal: gates, bulks, elements, instances


def read(text):
    """[Subckt] of a SPICE text; devices outside any subcircuit go in one named ''."""
    top = Subckt("", [], {})
    found, cur = [top], top
    for line, words in lines(text):
        head = words[0].lower()
        if head == ".subckt":
            plain = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            params = {}
            for w in words[2:]:
                if "=" in w:
                    key, text_ = w.split("=", 1)
                    params[key.lower()] = value(text_, params)
            cur = Subckt(words[1].lower(), [p.lower() for p in plain], params)
            found.append(cur)
        elif head.startswith(".ends"):
            cur = top
        elif head[0] == ".":
            continue
        elif head[0] == "n":
            nodes = ([w.lower() for w in words[1:5]] + ["?"] * 4)[:4]
            params = {}
            for w in words[6:]:
                key, _, text_ = w.partition("=")
                params.setdefault(key.lower() if "=" in w else "", []).append(text_ or w)
            cur.devices.append((line, words[0], nodes, words[5].lower() if len(words) > 5 else "", params))
            cur.others += nodes[1:2] + nodes[3:4]
        elif head[0] == "x":
            plain = [w.lower() for w in words[1:] if "=" not in w and w.lower() != "params:"]
            cur.others += plain[:-1]
        elif head[0] in "eg":
            cur.others += [w.lower() for w in words[1:5]]
        elif head.startswith("cw"):
            continue             # a wire load: no terminal of a device
        else:
            cur.others += [w.lower() for w in words[1:3]]
    return found


def inner_nodes(sub):
    """The uncontacted inner nodes of stacks: each one diffusion region shared by two devices."""
    ends = {}
    for _, name, (d, _, s, _), model, _ in sub.devices:
        for node in (d, s):
            ends.setdefault(node, []).append((name, model))
    contacted = set(sub.ports) | set(sub.others) | {"0"}
    return {node for node, on in ends.items()
            if node not in contacted and len(on) == 2 and on[0][0] != on[1][0] and on[0][1] == on[1][1]}


def region(fins, shared):
    """(area m2, perimeter m) of a device's source or drain region."""
    width = fins * FIN_PITCH
    if shared:
        return width * L_INNER / 2, width + L_INNER          # half of a 34 nm region
    return width * L_END, 2 * (width + L_END)


def problems(text):
    """One line for each device that lacks a junction parameter or carries a wrong one."""
    out = []
    for sub in read(text):
        shared = inner_nodes(sub)
        for line, name, (d, _, s, _), model, params in sub.devices:
            where = f"line {line} {name}"
            if not model or "=" in model:
                out.append(f"{where}: not four nodes and a model")
                continue
            if "" in params:
                out.append(f"{where}: stray words {' '.join(params[''])}")
            try:
                fins = value(params.get("nfin", ["1"])[0], sub.params)
            except ValueError as err:
                out.append(f"{where}: nfin {err}")
                continue
            want = dict(zip(("asej", "psej"), region(fins, s in shared)))
            want.update(zip(("adej", "pdej"), region(fins, d in shared)))
            for key in KEYS:
                given = params.get(key, [])
                if len(given) != 1:
                    out.append(f"{where}: {key} {'missing' if not given else 'given twice'}")
                    continue
                try:
                    got = value(given[0], sub.params)
                except ValueError as err:
                    out.append(f"{where}: {key} {err}")
                    continue
                if not got > 0:
                    out.append(f"{where}: {key}={given[0]} is not positive")
                elif abs(got / want[key] - 1) > TOLERANCE:
                    kind = "shared" if (d if key in ("adej", "pdej") else s) in shared else "unshared"
                    out.append(f"{where}: {key}={given[0]} against {want[key]:.4g} for {fins:g} fins, {kind}")
    return out


def device_lines(text):
    """Lines that start a device (an N element), by number."""
    return [i for i, raw in enumerate(text.splitlines(), 1) if re.match(r"[Nn]\S", raw)]


# The TDC's files keep their netlist without junction areas until its matched receivers and fewer
# stages to the zero land: with them static_phase at ss read 20.5 ps against the row's 20 (bench
# loop, 2026-12-22); junction-areas in signoff/pending names the TDC. Checked to lack them all, so
# that a half-done file is caught.
WITHOUT_JUNCTIONS = {"tdc.sp", "tdc_cells.sp"}


class AnalogNetlists(unittest.TestCase):
    def test_the_tdc_has_none_yet(self):
        for name in sorted(WITHOUT_JUNCTIONS):
            text = (ROOT / "analog" / name).read_text()
            self.assertTrue(device_lines(text), name)
            for key in KEYS:
                self.assertNotIn(f"{key}=", text.replace(" ", "").lower(), f"{name}: {key} on some devices only")

    def test_every_device_has_its_junctions(self):
        files = sorted(p for p in (ROOT / "analog").glob("*.sp") if p.name not in WITHOUT_JUNCTIONS)
        self.assertTrue(files)
        for path in files:
            text = path.read_text()
            with self.subTest(file=path.name):
                self.assertEqual(problems(text), [])
                parsed = [line for sub in read(text) for line, *_ in sub.devices]
                self.assertEqual(sorted(parsed), device_lines(text), "a device line was not read")

    def test_the_stacks_are_found(self):
        # the DCO unit's stage: enable at the rail, then the stacked data pair, on each side
        sub = {s.name: s for s in read((ROOT / "analog" / "dco_unit.sp").read_text())}["dco_unit"]
        self.assertTrue({"pa1", "pa2", "na1", "na2", "x2"} <= inner_nodes(sub))
        self.assertFalse({"x1", "en_b", "b", "vdd"} & inner_nodes(sub))   # three pull-ups / gates / ports


class KnownFaults(unittest.TestCase):
    def test_each_fault_is_named(self):
        found = problems((CASES / "junctions_faults.sp").read_text())
        named = {line.split()[2].rstrip(":") for line in found}
        self.assertEqual(named, {"Nmissing", "Ngarbled", "Nnegative", "Nzero", "Nwrong", "Nunsplit",
                                 "Ntwice", "Nbadexpr", "Nstray", "Nshort"}, "\n".join(found))
        self.assertTrue(any("Nmissing: pdej missing" in line for line in found))

    def test_rule(self):
        self.assertEqual([round(v, 24) for v in region(1, False)], [6.75e-16, 1.04e-7])
        area, perimeter = region(4, True)
        self.assertAlmostEqual(area, 4 * 27e-9 * 17e-9, delta=1e-24)
        self.assertAlmostEqual(perimeter, 142e-9, delta=1e-15)

    def test_numbers(self):
        self.assertAlmostEqual(number("320n"), 3.2e-7, delta=1e-18)
        self.assertAlmostEqual(value("{w*6.75e-16}", {"w": 3.0}), 2.025e-15, delta=1e-27)
        for bad in ("1.2e-15x", "1..2", "", "{w*}", "{v*2}", "{__import__('os')}"):
            with self.assertRaises(ValueError, msg=bad):
                value(bad, {"w": 1.0})


if __name__ == "__main__":
    unittest.main()
