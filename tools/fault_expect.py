"""The expected figures of a planted fault's bench run: each NAME=VALUE must be printed in the
run's log ('name = number' lines, as the benches print them) with that value.

    python3 tools/fault_expect.py LOG NAME=VALUE ...

Exit 0 when every figure is printed with its value; exit 1, naming them, when one differs or is
not printed, or the log is missing, holds no figure or prints a figure twice with two values.
"""

import re
import sys
from pathlib import Path


def figures(text):
    """'name = number' lines -> {name: value}; raises ValueError on a garbled or doubled figure."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"([a-z][a-z0-9_]*) = (.*)", line.strip())
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise ValueError(f"garbled figure line {line.strip()!r}") from None
        if m.group(1) in out and out[m.group(1)] != value:
            raise ValueError(f"{m.group(1)} printed twice, {out[m.group(1)]:g} and {value:g}")
        out[m.group(1)] = value
    if not out:
        raise ValueError("no figure in the log")
    return out


def misses(printed, expected):
    """The expected figures not printed with their value: [(name, wanted, printed or None)]."""
    return [(name, want, printed.get(name)) for name, want in expected.items() if printed.get(name) != want]


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 1
    log = Path(argv[0])
    try:
        expected = {}
        for arg in argv[1:]:
            name, sep, value = arg.partition("=")
            if not sep:
                raise ValueError(f"not NAME=VALUE: {arg!r}")
            expected[name] = float(value)
        if not log.is_file():
            raise ValueError(f"{log} does not exist")
        printed = figures(log.read_text())
    except ValueError as error:
        print(f"fault_expect: {error}", file=sys.stderr)
        return 1
    bad = misses(printed, expected)
    for name, want, got in bad:
        print(f"fault_expect: {name} is {'not printed' if got is None else f'{got:g}'}, expected {want:g}", file=sys.stderr)
    if not bad:
        print("fault_expect: " + ", ".join(f"{name} {value:g}" for name, value in expected.items()) + " as expected")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
