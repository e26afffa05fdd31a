#!/usr/bin/env python3
"""Deskew bench run"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deskew_figures  # noqa: E402
import lane  # noqa: E402
import operating_point  # noqa: E402

DECK = ROOT / "benches" / "deskew.sp"
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+spice/(\S+)[ \t]*$", re.M | re.I)
WIRES = "top/wires.spice"


class DeskewRunError(Exception):
    pass


def deck(settings, path=DECK):
    """Return benches/deskew.sp with the corner's header and the cells that signoff passes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeskewRunError(f"cannot read {path} ({error})") from None
    included = INCLUDE.findall(text)
    if WIRES not in included:
        raise DeskewRunError(f"{path} does not include spice/{WIRES}")

    # Replace the deck's own cell includes by the netlist, which holds the drawn slicers where they exist
    title, body = text.split("\n", 1)
    body = INCLUDE.sub("", body)
    head = [title, f".include {settings['header']}", f".include {settings['netlist']}",
            f".include {ROOT / 'spice' / WIRES}"]
    return "\n".join(head) + "\n" + body


def main():
    try:
        settings = lane.environment()
        folder = settings["folder"] / "run"
        print(f"deskew: corner {settings['corner']}, every code in one run", flush=True)
        seconds = {}

        def one(name, text):
            seconds[name] = lane.simulate(folder / name, text, f"deskew {name.replace('_', ' ')}", "deskew.sp")

        operating_point.run_from_operating_point(deck(settings), one, folder)
        run = folder / "klu"
        (run / deskew_figures.LOG).write_text((run / "ngspice.log").read_text())
        print(f"deskew: operating point {seconds['operating_point']:.1f} CPU s, KLU run {seconds['klu']:.1f} CPU s",
              flush=True)
        result = deskew_figures.figures(*deskew_figures.read_table(deskew_figures.table_from_run(run)))
    except (DeskewRunError, lane.LaneError, operating_point.OperatingPointError,
            deskew_figures.FiguresError) as error:
        print(f"deskew: {error}", file=sys.stderr)
        return 1
    for name in ("range_ps", "max_step_ps", "min_step_ps", "range_rise_ps", "range_fall_ps", "delay_code0_ps"):
        print(f"{name} = {result[name]:.3f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
