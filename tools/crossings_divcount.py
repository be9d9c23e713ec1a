"""The divider bench's count deck alone (benches/divider.py, count_run) at one corner: N = 23 and 12
at the corner's top clock, each after a restart. For the crossings (tools/crossings.toml), where the
divider bench's restart deck may stop before its count has been printed.

    /usr/bin/python3 tools/crossings_divcount.py   (as signoff's command bench "divcount", cell divider)

Figures: div_count_ok (1 = both counts right), div_fmax_ghz (the clock counted, 0 if wrong),
div_delay_ps (ck to div, median), div_width_ps (shortest div pulse).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import kitcells  # noqa: E402
import spicelib  # noqa: E402


def main():
    corner, vdd = spicelib.corner(), spicelib.param("vdd")
    kitcells.write_cdl(divider.KIT, spicelib.workdir() / divider.KIT_FILE)
    ok, f_ck, delay, width = divider.count_run(corner, vdd)
    spicelib.figure("div_count_ok", 1 if ok else 0)
    spicelib.figure("div_fmax_ghz", f_ck / 1e9 if ok else 0)
    spicelib.figure("div_delay_ps", delay * 1e12)
    spicelib.figure("div_width_ps", width * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError) as err:
        print(f"divider count run: {err}", file=sys.stderr)
        sys.exit(1)
