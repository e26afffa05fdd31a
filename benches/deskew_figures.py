#!/usr/bin/env python3
"""Deskew range and steps"""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CODES = 128
STAGES = 32
PERIOD = 1e-9
WAVES = "deskew_waves.txt"
TABLE = "deskew_delays.csv"
LOG = "run.log"
SCHEDULE = re.compile(r"^schedule\s+first_switch_ns\s+(\S+)\s+code_period_ns\s+(\S+)\s*$")

# Edges that count
# The first clock pulses after the operating point meet floating load plates that have not yet found their
# periodic charge, and the first is swallowed at ss, so fronts launched before FIRST_FRONT are left out.
# A switched load counts SETTLE after its enable starts to rise. Fronts that pass its node 0.3 to 0.7 ns after
# the switch read up to 2.3 ps off a transient held at that code, so wait 1.2 ns (doc/notes/deskew_signoff_one_run.md).
# A front must also have left the next load's node LEAD before that load switches, because the next stage
# still follows the node's slewing tail and the enable's edge couples onto the node.
FIRST_FRONT = 3e-9
SETTLE = 1.2e-9
LEAD = 0.3e-9


class FiguresError(Exception):
    pass


def say(message):
    print(f"deskew_figures: {message}", flush=True)


def node_names(stages=STAGES):
    return ["v(ck)"] + [f"v(xline.n{k})" for k in range(1, stages + 1)] + ["v(sclk)"]


def read_schedule(path):
    """Return the first switch time and the code period in seconds from the deck's log."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"no deck log at {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("schedule"):
            match = SCHEDULE.match(line)
            if not match:
                raise FiguresError(f"{path}: cannot read the schedule line '{line.strip()}'")
            try:
                found.append((float(match.group(1)) * 1e-9, float(match.group(2)) * 1e-9))
            except ValueError:
                raise FiguresError(f"{path}: cannot read the schedule line '{line.strip()}'") from None
    if len(found) != 1:
        raise FiguresError(f"{path}: expected one schedule line, found {len(found)}")
    first, period = found[0]
    if not (first > 0 and period > 0):
        raise FiguresError(f"{path}: the schedule must be positive, got {first} s and {period} s")
    return first, period


def track_fronts(time, waves, threshold, edge, stages=STAGES, period=PERIOD):
    """Follow every clock edge of one direction down the chain to sclk.

    waves holds the clock, the chain nodes 1 to stages and sclk in that order. The chain inverts at each
    node, so a rising clock edge falls at odd nodes and rises at even ones and at sclk. Each front takes
    the first crossing of the right direction after its crossing at the node before. Returns an array of
    crossing times, one row a front and one column a node, and a mask of the fronts that reached sclk
    with no stage longer than half a period, which would mean the front was swallowed."""
    if len(waves) != stages + 2:
        raise FiguresError(f"expected {stages + 2} waves, got {len(waves)}")
    other = "fall" if edge == "rise" else "rise"
    starts = measure.crossings(time, waves[0], threshold, edge)
    times = np.full((len(starts), stages + 2), np.nan)
    times[:, 0] = starts
    for index in range(1, stages + 2):
        direction = edge if index % 2 == 0 or index == stages + 1 else other
        edges = measure.crossings(time, waves[index], threshold, direction)
        before = times[:, index - 1]
        position = np.searchsorted(edges, np.nan_to_num(before, nan=np.inf), side="right")
        found = position < len(edges)
        times[found, index] = edges[position[found]]
    stage = np.diff(times, axis=1)
    whole = np.all(np.isfinite(times), axis=1)
    valid = whole & np.all(np.nan_to_num(stage, nan=np.inf) < period / 2, axis=1)
    return times, valid


def codes_seen(times, first_switch, code_period, settle=SETTLE, lead=LEAD, stages=STAGES, switches=CODES - 1):
    """Return the code each front saw at every load, or -1 where a load was switching near its passage.

    Switch c turns on enable c, whose load sits on node (c mod stages) + 1, at first_switch + c x code_period."""
    switch_times = first_switch + code_period * np.arange(switches)
    switch_nodes = np.arange(switches) % stages + 1
    passing = times[:, switch_nodes]
    on = passing > switch_times + settle
    off = passing < switch_times - lead
    clean = np.all(on | off, axis=1)
    count = np.sum(on, axis=1)
    thermometer = np.all(on == (np.arange(switches) < count[:, None]), axis=1)
    return np.where(clean & thermometer, count, -1)


def delays_by_code(time, waves, threshold, first_switch, code_period, first_front=FIRST_FRONT, codes=CODES):
    """Return each code's rise and fall delay in seconds, and the launch times of the fronts used.

    A code's delay is taken from the last front of each direction that saw that code at every load."""
    table = {}
    for edge in ("rise", "fall"):
        times, valid = track_fronts(time, waves, threshold, edge)
        seen = codes_seen(times, first_switch, code_period, switches=codes - 1)
        usable = valid & (times[:, 0] >= first_front) & (seen >= 0)
        delays, launches = np.full(codes, np.nan), np.full(codes, np.nan)
        for code in range(codes):
            rows = np.flatnonzero(usable & (seen == code))
            if rows.size:
                delays[code] = times[rows[-1], -1] - times[rows[-1], 0]
                launches[code] = times[rows[-1], 0]
        missing = np.flatnonzero(np.isnan(delays))
        if missing.size:
            shown = ", ".join(str(code) for code in missing[:8]) + (" ..." if missing.size > 8 else "")
            raise FiguresError(f"no settled {edge} front for {missing.size} codes: {shown}")
        table[edge] = (delays, launches)
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "rise_delay_ps", "fall_delay_ps", "rise_launch_ns", "fall_launch_ns"])
        rise, rise_launch = table["rise"]
        fall, fall_launch = table["fall"]
        for code in range(len(rise)):
            writer.writerow([code, f"{rise[code] * 1e12:.4f}", f"{fall[code] * 1e12:.4f}",
                             f"{rise_launch[code] * 1e9:.4f}", f"{fall_launch[code] * 1e9:.4f}"])


def read_table(path, codes=CODES):
    """Return the rise and fall delays in ps of every code from a delay table, in code order."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"no delay table at {path}")
    rise, fall = {}, {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["code", "rise_delay_ps", "fall_delay_ps"]:
        raise FiguresError(f"{path}: the first line must name code, rise_delay_ps and fall_delay_ps")
    for number, row in enumerate(rows[1:], 2):
        try:
            code_value, rise_ps, fall_ps = (float(row[index]) for index in range(3))
        except (ValueError, IndexError):
            raise FiguresError(f"{path}:{number}: cannot read the row {','.join(row)!r}") from None
        if not code_value.is_integer():
            raise FiguresError(f"{path}:{number}: code {row[0]} is not a whole number")
        code = int(code_value)
        if not (math.isfinite(rise_ps) and math.isfinite(fall_ps)):
            raise FiguresError(f"{path}:{number}: code {code} has no finite delay")
        if code in rise:
            raise FiguresError(f"{path}:{number}: code {code} appears twice")
        if not 0 <= code < codes:
            raise FiguresError(f"{path}:{number}: code {code} lies outside 0 to {codes - 1}")
        rise[code], fall[code] = rise_ps, fall_ps
    missing = [code for code in range(codes) if code not in rise]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise FiguresError(f"{path}: {len(missing)} of {codes} codes have no row: {shown}")
    return [rise[code] for code in range(codes)], [fall[code] for code in range(codes)]


def figures(rise, fall):
    """Return the range and the largest and smallest step, each the worst of the two edges."""
    if len(rise) != len(fall) or len(rise) < 2:
        raise FiguresError("the rise and fall tables must have the same length of at least two codes")
    result = {}
    steps = {}
    for edge, delays in (("rise", rise), ("fall", fall)):
        steps[edge] = [later - earlier for earlier, later in zip(delays, delays[1:])]
        result[f"range_{edge}_ps"] = delays[-1] - delays[0]
    every = [(step, code, edge) for edge in ("rise", "fall") for code, step in enumerate(steps[edge])]
    largest = max(every)
    smallest = min(every)
    result["range_ps"] = min(result["range_rise_ps"], result["range_fall_ps"])
    result["max_step_ps"], result["max_step_code"], result["max_step_edge"] = largest
    result["min_step_ps"], result["min_step_code"], result["min_step_edge"] = smallest
    result["delay_code0_ps"] = max(rise[0], fall[0])
    return result


def table_from_run(folder):
    """Measure the deck's waves in a run folder and write its delay table there."""
    folder = Path(folder)
    first_switch, code_period = read_schedule(folder / LOG)
    say(f"codes switch from {first_switch * 1e9:.3g} ns every {code_period * 1e9:.3g} ns")
    names = node_names() + ["v(supply)"]
    try:
        wave = measure.read_wrdata(folder / WAVES, names)
    except measure.MeasureError as error:
        raise FiguresError(str(error)) from None
    threshold = float(np.median(wave["v(supply)"])) / 2
    table = delays_by_code(wave["time"], [wave[name] for name in node_names()], threshold, first_switch,
                           code_period)
    path = folder / TABLE
    write_table(path, table)
    say(f"wrote {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description="Print the deskew line's range and steps from the deck's run.")
    parser.add_argument("--folder", help="the deck's run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--table", help="read a delay table instead of measuring a run")
    args = parser.parse_args()
    try:
        if args.table:
            table = Path(args.table)
        else:
            folder = args.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FiguresError("give --folder or --table, or set SIGNOFF_DIR")
            say(f"measuring the run in {folder}")
            table = table_from_run(folder)
        rise, fall = read_table(table)
        result = figures(rise, fall)
    except FiguresError as error:
        print(f"deskew_figures: {error}", file=sys.stderr)
        return 1
    say(f"largest step on the {result['max_step_edge']} edge from code {result['max_step_code']}, "
        f"smallest on the {result['min_step_edge']} edge from code {result['min_step_code']}")
    for name in ("range_ps", "max_step_ps", "min_step_ps", "range_rise_ps", "range_fall_ps", "delay_code0_ps"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
