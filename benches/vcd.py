"""Reading the digital nodes that ngspice writes with `eprvcd` (a value change dump).

read(path) -> {name: (times in s, values)} for one-bit nodes, values 0, 1 or -1 (unknown or
high impedance). bus(nodes, names, t) samples a group of one-bit nodes, msb first, as an
unsigned integer at the times t. A missing file, a missing $timescale, $enddefinitions or
node, or a line that is neither a time nor a one-bit value, raises ValueError.
"""

import re
from pathlib import Path

import numpy as np

_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read(path):
    text = Path(path).read_text()
    match = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", text)
    if not match:
        raise ValueError(f"{path}: no $timescale")
    tick = int(match[1]) * _SCALE[match[2]]
    head, sep, body = text.partition("$enddefinitions")
    if not sep:
        raise ValueError(f"{path}: no $enddefinitions")
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", head):
        codes[code] = name
    if not codes:
        raise ValueError(f"{path}: no one-bit node")
    changes = {name: ([], []) for name in codes.values()}
    now = 0.0
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:]) * tick
            continue
        value, code = line[0], line[1:]
        if value not in "01xXzZ" or code not in codes:
            raise ValueError(f"{path}: unreadable line {line!r}")
        times, values = changes[codes[code]]
        times.append(now)
        values.append(int(value) if value in "01" else -1)
    return {name: (np.array(t), np.array(v)) for name, (t, v) in changes.items()}


def value_at(node, t):
    """The node's value just after each time in t (the last change at or before it); -1 before any."""
    times, values = node
    index = np.searchsorted(times, np.asarray(t, dtype=float), side="right") - 1
    return np.where(index >= 0, values[np.clip(index, 0, None)], -1)


def bus(nodes, names, t):
    """Unsigned value of the one-bit nodes `names` (msb first) at times t; an unknown bit raises."""
    missing = [name for name in names if name not in nodes]
    if missing:
        raise ValueError(f"no node {missing[0]} in the dump")
    bits = np.array([value_at(nodes[name], t) for name in names])
    if (bits < 0).any():
        raise ValueError(f"an unknown bit in {names[0]}.. at the sampled times")
    weights = 1 << np.arange(len(names) - 1, -1, -1)
    return (bits * weights[:, None]).sum(axis=0)


def signed(value, width):
    """Two's complement reading of an unsigned value of `width` bits."""
    value = np.asarray(value)
    return np.where(value >= 1 << (width - 1), value - (1 << width), value)
