#!/usr/bin/env python3
"""Receiver pad eye plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from lane import LANE_BITS, UI  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the receiver-pad eye of a lane run.")
    parser.add_argument("run", help="the lane run folder holding lane.txt (build/signoff/.../lane)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--settle", type=float, default=20e-9)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        wave = measure.read_wrdata(Path(args.run) / "lane.txt", ["v(rx_pad)"])
    except measure.MeasureError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    time, pad = wave["time"], wave["v(rx_pad)"]
    bits = measure.prbs7(LANE_BITS + 16)
    keep = time > args.settle
    eye = measure.locate_eye(time[keep], pad[keep], bits, UI, 30e-9)

    # Fold two UI around the eye centre on a uniform grid
    grid = np.arange(time[keep][0], time[-1], 2e-12)
    level = np.interp(grid, time, pad)
    phase = (grid - eye.middle + UI) % (2 * UI) - UI
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    breaks = np.where(np.diff(phase) < 0)[0] + 1
    for segment in np.split(np.arange(grid.size), breaks):
        axes.plot(phase[segment] / UI, level[segment] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(0, color="gray", linewidth=0.5)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("receiver pad (mV)")
    axes.set_title(f"Receiver pad eye at {args.corner}: {eye.height * 1e3:.0f} mV, {eye.width_ui:.2f} UI (schematic)")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_eye: wrote {args.output}, eye {eye.height * 1e3:.1f} mV by {eye.width_ui:.3f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
