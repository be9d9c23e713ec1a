"""The kit's standard cells for a bench deck's own drivers and loads.

A bench that drives a block through kit cells (BUFx2_ASAP7_75t_L and the like) and instantiates
them in its own deck needs their subcircuits, with the subcircuits they call (the kit's .sp
views carry their extracted parasitics as PM_* subcircuits), in the form that ngspice's OSDI
models take: device names starting with N and no w. Cells that the netlist of the listed blocks
already defines are left out, so that nothing is defined twice.
"""

import os
import re
import threading
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"


def _subcircuits(text):
    """{lower-case name: text of its .subckt ... .ends block}."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def _for_ngspice(block):
    lines = []
    for line in block.split("\n"):
        if re.match(r"(?i)^M\S+\s", line):
            line = "N" + line
            line = re.sub(r"(?i)\s+W=\S+", "", line)
            line = re.sub(r"\s\$.*$", "", line)
        lines.append(line)
    return "\n".join(lines)


def defined(path):
    """Lower-case names of the subcircuits a netlist file defines."""
    return set(_subcircuits(Path(path).read_text()))


def write(names, out, netlist=None):
    """Write the kit cells `names` (and what they call) that `netlist` does not define into `out`."""
    library = _subcircuits(KIT.read_text())
    have = defined(netlist) if netlist else set()
    wanted, order = [name.lower() for name in names], []
    while wanted:
        name = wanted.pop()
        if name in have or name in order:
            continue
        if name not in library:
            raise KeyError(f"the kit has no cell {name}")
        order.append(name)
        wanted += [call.lower() for call in re.findall(r"(?im)^x\S*\s.*?\s(\S+)\s*$", library[name].replace("\n+", " "))
                   if call.lower() in library]
    Path(out).write_text("* Kit cells for this bench, from the kit's .sp netlist (devices renamed N..., w dropped)\n"
                         + "\n".join(_for_ngspice(library[name]) for name in reversed(order)) + "\n")
    return out


CDL = KIT.with_suffix(".cdl")


def write_cdl(names, out):
    """Write the kit cells `names` from the kit's CDL (the same devices, no extracted parasitics) as
    subcircuits NAME_cdl into `out`. Their ports keep the CDL's order (for a buffer: A VDD VSS Y).

    A bench's own drivers take this view: the extracted view's milliohm resistors between
    sub-femtofarad nodes cost several times the Newton iterations a time point in a long run.
    """
    library = _subcircuits(CDL.read_text())
    blocks = []
    for name in names:
        if name.lower() not in library:
            raise KeyError(f"the kit's CDL has no cell {name}")
        block = re.sub(rf"(?i)^\.subckt\s+{re.escape(name)}\b", f".subckt {name}_cdl", library[name.lower()])
        blocks.append(_for_ngspice(block))
    # written whole under a name of this thread's own, then renamed over `out`: two runs of one bench
    # side by side (the DCO's preset and noise runs) write the same file, and a plain rewrite let one
    # ngspice read it while the other had truncated it ("unknown subckt")
    out = Path(out)
    part = out.with_name(f".{out.name}.{os.getpid()}.{threading.get_ident()}")
    part.write_text("* Kit cells for this bench, from the kit's CDL (devices renamed N..., w dropped)\n"
                    + "\n".join(blocks) + "\n")
    os.replace(part, out)
    return out
