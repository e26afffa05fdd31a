#!/usr/bin/env python3
"""Link model plots"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class PlotError(Exception):
    pass


def read(path):
    """Return the run named in the file's first comment line and its rows."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    # Name the parameter file by its folder only, because the run folder's full path says nothing in a title
    comments = [re.sub(r"\(([^()]*/)?([^/()]+)/params\.txt\)", r"(\2)", line[1:].strip())
                for line in lines if line.startswith("#")]
    if not comments:
        raise PlotError(f"{path}: the first line must name the run that wrote it")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path}: holds no rows")
    try:
        table = [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: a value is not a number ({error})") from None
    return comments, table


def plot_trace(path, output):
    comments, rows = read(path)
    lanes = sorted({int(row["lane"]) for row in rows})
    figure, (trim, code) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))
    for lane in lanes:
        mine = [row for row in rows if int(row["lane"]) == lane]
        times = [row["time_us"] for row in mine]
        trim.step(times, [row["trim"] for row in mine], where="post", label=f"lane {lane}")
        code.step(times, [row["deskew_code"] for row in mine], where="post", label=f"lane {lane}")

        # Mark where the lane's flags change
        for before, after in zip(mine, mine[1:]):
            if after["flags"] != before["flags"]:
                code.plot(after["time_us"], after["deskew_code"], "k|", markersize=10)
    trim.set_ylabel("trim code")
    code.set_ylabel("deskew code")
    code.set_xlabel("time after power-up (us)")
    trim.legend(fontsize="small", ncol=len(lanes))
    figure.suptitle(f"Training trace: {comments[0]}\n(ticks mark a change of the lane's flags)", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=120)
    print(f"plot: wrote {output}")


def plot_bathtub(path, output):
    comments, rows = read(path)
    figure, axes = plt.subplots(figsize=(8, 5))
    phases = [row["phase_ps"] for row in rows]
    axes.plot(phases, [row["log10_ber_even"] for row in rows], label="even slicer")
    axes.plot(phases, [row["log10_ber_odd"] for row in rows], label="odd slicer", linestyle="--")
    for comment in comments:
        if comment.startswith("trained phases"):
            words = comment.split()
            for index in (3, 6):
                axes.axvline(float(words[index]), color="grey", linewidth=0.8)
            axes.annotate("trained", (float(words[3]) + 5, -1.5), fontsize="small")
    axes.set_ylim(-20, 0.5)
    axes.set_xlabel("sampling phase after the bit's slot start (ps)")
    axes.set_ylabel("log10 bit error rate")
    axes.grid(True, alpha=0.3)
    axes.legend()
    run = comments[0].removeprefix("lane 0 bathtub, ")
    axes.set_title(f"Lane 0 bathtub: {run}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=120)
    print(f"plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Draw a training trace or a bathtub written by the link model.")
    parser.add_argument("--trace", help="trace CSV from purlin_model --trace")
    parser.add_argument("--bathtub", help="bathtub CSV from purlin_model --bathtub")
    parser.add_argument("--output", required=True, help="PNG to write")
    args = parser.parse_args()
    if bool(args.trace) == bool(args.bathtub):
        parser.error("give exactly one of --trace and --bathtub")
    try:
        if args.trace:
            plot_trace(args.trace, args.output)
        else:
            plot_bathtub(args.bathtub, args.output)
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
