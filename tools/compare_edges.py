#!/usr/bin/env python3
"""Edge comparison of two runs"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


class CompareError(Exception):
    pass


def read_run(path):
    """Return the columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"cannot read {path} ({error})") from None
    if len(lines) < 3:
        raise CompareError(f"{path} holds no table")
    names = lines[0].split()
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise CompareError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "time" or not np.all(np.isfinite(data)):
        raise CompareError(f"{path} is not a table of finite columns under a time column")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CompareError(f"{path} has a time column that does not rise")
    return dict(zip(names, data.T))


def edge_shift(reference, run, name, threshold, start):
    """Return the count of edges and the worst shift of run's edges of name from reference's after start.

    Edges of each direction are paired in order, so a run that misses an edge or adds one fails."""
    worst, count = 0.0, 0
    for edge in ("rise", "fall"):
        found = []
        for wave in (reference, run):
            if name not in wave:
                raise CompareError(f"a run holds no {name}")
            times = measure.crossings(wave["time"], wave[name], threshold, edge)
            found.append(times[times >= start])
        first, second = found
        if len(first) != len(second):
            raise CompareError(f"{name} has {len(first)} {edge} edges after {start * 1e9:g} ns in the reference "
                               f"and {len(second)} in the run")
        if len(first):
            worst = max(worst, float(np.max(np.abs(second - first))))
        count += len(first)
    return count, worst


def level_difference(reference, run, name, start):
    """Return the rms and peak difference of run's name from reference's after start, on reference's times."""
    keep = reference["time"] >= start
    if np.count_nonzero(keep) < 2 or run["time"][-1] < reference["time"][keep][-1]:
        raise CompareError(f"the runs do not both cover {name} after {start * 1e9:g} ns")
    difference = np.interp(reference["time"][keep], run["time"], run[name]) - reference[name][keep]
    return float(np.sqrt(np.mean(difference ** 2))), float(np.max(np.abs(difference)))


def main():
    parser = argparse.ArgumentParser(description="Compare the edges and levels of a run with a reference run.")
    parser.add_argument("reference")
    parser.add_argument("run")
    parser.add_argument("--edges", nargs="*", default=[], metavar="NAME=THRESHOLD",
                        help="signals whose edges are compared, each with its threshold in volts")
    parser.add_argument("--levels", nargs="*", default=[], metavar="NAME", help="signals compared point by point")
    parser.add_argument("--start", type=float, default=0.0, help="compare from this time in seconds")
    args = parser.parse_args()
    try:
        reference, run = read_run(args.reference), read_run(args.run)
        for item in args.edges:
            name, _, threshold = item.partition("=")
            try:
                level = float(threshold)
            except ValueError:
                raise CompareError(f"{item!r} gives no threshold") from None
            count, worst = edge_shift(reference, run, name, level, args.start)
            print(f"{name}: {count} edges, worst shift {worst * 1e12:.2f} ps")
        for name in args.levels:
            rms, peak = level_difference(reference, run, name, args.start)
            print(f"{name}: {rms * 1e3:.3f} mV rms, {peak * 1e3:.3f} mV peak")
    except (CompareError, measure.MeasureError) as error:
        print(f"compare_edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
