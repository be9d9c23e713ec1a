"""The divider bench's count deck alone (benches/divider.py, count_run) at one corner: N = 23 and 12
at the corner's count clock (divider.top_clock), each after a restart. For the crossings (tools/crossings.toml), where the
divider bench's restart deck may stop before its count has been printed.

    /usr/bin/python3 tools/crossings_divcount.py   (as signoff's command bench "divcount", cell divider)

Figures: div_count_ok (1 = both counts right), and when right div_delay_ps (ck to div, median) and
div_width_ps (shortest div pulse). The top count frequency is the divider bench's (its search).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import spicelib  # noqa: E402


def main():
    corner, vdd = spicelib.corner(), spicelib.param("vdd")
    divider.write_kit()
    ok, delay, width = divider.count_run(divider.top_clock(corner), vdd, timing=True)
    spicelib.figure("div_count_ok", 1 if ok else 0)
    if ok:
        spicelib.figure("div_delay_ps", delay * 1e12)
        spicelib.figure("div_width_ps", width * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError) as err:
        print(f"divider count run: {err}", file=sys.stderr)
        sys.exit(1)
