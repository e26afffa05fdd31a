#!/usr/bin/env python3
"""Logic hardening bench"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "sky130hd"
DESIGNS = ("purlin_rx", "purlin_tx")
SHORT_NAMES = {"purlin_rx": "rx", "purlin_tx": "tx", "rx_lane_slice": "slice"}
CORNER_LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
                  "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
STAGES = (("synth", "synthesising"), ("floorplan", "floorplanning"), ("place", "placing"),
          ("cts", "building the clock tree of"), ("route", "routing"), ("finish", "finishing"))

# The receiver runs on two threads and the transmitter beside it on one, so the
# bench keeps three cores busy. FLOW_THREADS_RX and FLOW_THREADS_TX give a run on
# an idle host more.
THREADS = {"purlin_rx": int(os.environ.get("FLOW_THREADS_RX", 2)),
           "purlin_tx": int(os.environ.get("FLOW_THREADS_TX", 1)),
           "rx_lane_slice": int(os.environ.get("FLOW_THREADS_SLICE", 2))}

# Stage logs of the stock flow, in order, each ending with the time line of TIME_CMD
STAGE_LOGS = (("synthesis", ("1_1_yosys_canonicalize", "1_2_yosys", "1_synth")),
              ("floorplan", ("2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn")),
              ("placement", ("3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized",
                             "3_5_place_dp")),
              ("clock tree and repair", ("4_1_cts",)),
              ("global routing", ("5_1_grt",)),
              ("detailed routing", ("5_2_route", "5_3_fillcell")),
              ("finishing", ("6_1_fill", "6_1_merge", "6_report")))

VIOLATIONS = re.compile(r"^\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-\d+\] Complete detail routing\.\s*$", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (?:(?:max|min) )?(\S+)\s*$", re.MULTILINE)
TIME_UNIT = re.compile(r"^\s*time\s+1(m|u|n|p|f)?s\s*$", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\b(.*)$", re.MULTILINE)
CELL_USAGE = re.compile(r"^Cell type report:", re.MULTILINE)
USAGE_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+([\d.]+)\s*$")
LIBERTY_SUMMARY = re.compile(r"^liberty: (\d+) instances, (\d+) without a Liberty cell\s*$", re.MULTILINE)
CROSSINGS = re.compile(r"^crossings: (\d+) starts, (\d+) unlisted\s*$", re.MULTILINE)
STAGE_TIME = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. "
                        r"CPU time: user ([\d.]+) sys ([\d.]+)", re.MULTILINE)
UNIT_SCALE = {"m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3, "f": 1e-6, None: 1e9}

# Cell classes that hold no logic
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell", "Antenna cell", "Decap cell")


class FlowError(Exception):
    pass


# Report readers

def route_violations(text, name="route log"):
    """Return the detailed router's last violation count."""
    if not ROUTE_DONE.search(text):
        raise FlowError(f"{name}: detailed routing did not complete")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError(f"{name}: no violation count")
    return int(counts[-1])


def time_unit_ns(text, name="units report"):
    """Return the session's time unit in ns."""
    found = TIME_UNIT.search(text)
    if not found:
        raise FlowError(f"{name}: no time unit")
    return UNIT_SCALE[found.group(1)]


def worst_slack(text, unit_ns=1.0, name="slack report"):
    """Return the worst slack of a report_worst_slack report in ns."""
    found = WORST_SLACK.findall(text)
    if len(found) != 1:
        raise FlowError(f"{name}: expected one worst slack line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name}: unreadable worst slack {found[0]!r}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{name}: worst slack {found[0]} means nothing was timed")
    return value * unit_ns


def derate_percent(text, name="constraints"):
    """Return the smaller of the early and late global derates in percent."""
    early, late = [], []
    for line in DERATE.findall(text):
        words = line.split()
        if not words or words[-1].startswith("["):
            raise FlowError(f"{name}: derate on named objects: set_timing_derate{line}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"{name}: unreadable derate: set_timing_derate{line}") from None
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"{name}: derate with neither -early nor -late: set_timing_derate{line}")
    if not early or not late:
        raise FlowError(f"{name}: no early and late derate")
    return round(min(100.0 * (1.0 - max(early)), 100.0 * (min(late) - 1.0)), 6)


def cell_usage(text, name="final report"):
    """Return the instances and area of the last cell type report, less cells without logic."""
    starts = [match.end() for match in CELL_USAGE.finditer(text)]
    if not starts:
        raise FlowError(f"{name}: no cell type report")
    rows = {}
    for line in text[starts[-1]:].splitlines()[1:]:
        row = USAGE_ROW.match(line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows:
        raise FlowError(f"{name}: cell type report without a total")
    count, area = rows.pop("Total")
    for kind, (kind_count, kind_area) in rows.items():
        if kind in PHYSICAL_ONLY:
            count -= kind_count
            area -= kind_area
    if count <= 0 or area <= 0:
        raise FlowError(f"{name}: cell type report gives no logic cell")
    return count, round(area, 2)


def unlisted_crossings(text, name="crossing report"):
    """Return the crossing starts that the design's list does not name."""
    found = CROSSINGS.findall(text)
    if len(found) != 1:
        raise FlowError(f"{name}: no crossing summary")
    starts, unlisted = (int(value) for value in found[0])
    if starts == 0:
        raise FlowError(f"{name}: no crossing found, so the check saw nothing")
    return unlisted


def unbound_instances(text, name="Liberty report"):
    """Return the instances that the timing session found no Liberty cell for."""
    found = LIBERTY_SUMMARY.findall(text)
    if len(found) != 1:
        raise FlowError(f"{name}: no Liberty summary")
    instances, unbound = (int(value) for value in found[0])
    if instances == 0:
        raise FlowError(f"{name}: no instance was checked")
    return unbound


def stage_time(text, name="stage log"):
    """Return the wall and CPU seconds of the time line that ends a stage log."""
    found = STAGE_TIME.findall(text)
    if not found:
        raise FlowError(f"{name}: no time line")
    hours, minutes, seconds, user, system = found[-1]
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)


def worst(values, what):
    """Return the least of the values found."""
    values = [value for value in values if value is not None]
    if not values:
        raise FlowError(f"no {what} was read")
    return min(values)


# Flow runs

def read_report(path):
    """Return a report's text, or fail with its path."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


class Design:
    """One design of the flow, or a block that its parent places through the stock flow's BLOCKS."""

    def __init__(self, name, work, settings=(), parent=None, blocks=()):
        self.name = name
        self.settings = list(settings)
        self.parent = parent
        self.blocks = list(blocks)
        self.path = f"{parent}/{name}" if parent else name
        self.nickname = f"{parent}_{name}" if parent else name
        self.work = work / (parent or name)
        self.results = self.work / "results" / PLATFORM / self.nickname / "base"
        self.logs = self.work / "logs" / PLATFORM / self.nickname / "base"
        self.reports = self.work / "reports" / PLATFORM / self.nickname / "base"
        self.sta = self.work / "sta" / name
        self.sdc = FLOW / self.path / f"{name}.sdc"
        self.crossings = FLOW / self.path / "crossings.tcl"

    def clear(self):
        """Remove what an earlier run left, a block's own folders only."""
        if self.parent is None:
            shutil.rmtree(self.work, ignore_errors=True)
            return
        for kind in ("results", "logs", "reports", "objects"):
            shutil.rmtree(self.work / kind / PLATFORM / self.nickname, ignore_errors=True)
        shutil.rmtree(self.sta, ignore_errors=True)

    def run_flow(self, echo):
        """Run every stage of the stock flow, and a block's abstract views after it."""
        self.work.mkdir(parents=True, exist_ok=True)
        log = self.work / f"flow_{self.name}.log"
        environment = dict(os.environ, NUM_CORES=str(THREADS[self.name]),
                           PURLIN_FLOW_WORK=str(self.work.parent))
        stages = STAGES + ((("generate_abstract", "writing the abstract views of"),) if self.parent else ())
        for target, action in stages:
            echo(f"flow: {action} {self.name}")
            with log.open("a") as output:
                result = subprocess.run([str(FLOW / "run.sh"), self.path, *self.settings, target], cwd=ROOT,
                                        env=environment, stdout=output, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
                raise FlowError(f"{self.name}: make {target} failed (exit {result.returncode}), "
                                f"see {log}:\n{tail}")

    def block_views(self, corner):
        """Return the Liberty views of this design's blocks at one corner."""
        views = []
        for block in self.blocks:
            view = block.results / f"{block.name}_{corner}.lib"
            if not view.is_file():
                raise FlowError(f"{self.name}: missing {corner} view of block {block.name}: {view}")
            views.append(view)
        return views

    def run_timing(self, corner, echo):
        """Time the final layout at one corner in a session of its own."""
        echo(f"flow: timing {self.name} at the {corner} corner")
        liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / CORNER_LIBERTY[corner]
        if not liberty.is_file():
            raise FlowError(f"missing Liberty {liberty}")
        views = [liberty, *self.block_views(corner)]
        for name in ("6_final.odb", "6_final.spef"):
            if not (self.results / name).is_file():
                raise FlowError(f"{self.name}: missing final layout file {self.results / name}")
        reports = self.sta / corner
        shutil.rmtree(reports, ignore_errors=True)
        reports.mkdir(parents=True)
        environment = dict(os.environ, PURLIN_DESIGN=self.name, PURLIN_RESULTS=str(self.results),
                           PURLIN_SDC=str(self.sdc), PURLIN_LIBERTY=" ".join(str(view) for view in views),
                           PURLIN_REPORTS=str(reports),
                           PURLIN_CROSSINGS=str(self.crossings) if self.crossings.is_file() else "")
        log = reports / "sta.log"
        with log.open("w") as output:
            result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash",
                                     "-threads", str(THREADS[self.name]), str(FLOW / "sta_corner.tcl")],
                                    cwd=reports, env=environment, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
            tail = "\n".join(text.splitlines()[-15:])
            raise FlowError(f"{self.name}: timing at {corner} failed (exit {result.returncode}), "
                            f"see {log}:\n{tail}")

    def stage_times(self):
        """Return {stage: (wall s, CPU s)} from the stage logs of the flow run."""
        times = {}
        for stage, logs in STAGE_LOGS:
            found = [self.logs / f"{log}.log" for log in logs if (self.logs / f"{log}.log").is_file()]
            if not found:
                raise FlowError(f"{self.name}: no log of the {stage} stage in {self.logs}")
            pairs = [stage_time(path.read_text(errors="replace"), f"{self.name} {path.name}") for path in found]
            times[stage] = (sum(wall for wall, _ in pairs), sum(cpu for _, cpu in pairs))
        return times

    def figures(self, corners):
        """Read the figures of the finished design from its reports."""
        found = {"violations": route_violations(read_report(self.logs / "5_2_route.log"),
                                                f"{self.name} 5_2_route.log")}
        found["cells"], found["area"] = cell_usage(read_report(self.logs / "6_report.log"),
                                                   f"{self.name} 6_report.log")
        for corner in corners:
            folder = self.sta / corner
            label = f"{self.name} {corner}"
            unbound = unbound_instances(read_report(folder / "liberty.rpt"), f"{label} liberty.rpt")
            if unbound:
                raise FlowError(f"{label}: {unbound} instances have no Liberty cell, so their paths went "
                                f"untimed, see {folder / 'liberty.rpt'}")
            unit = time_unit_ns(read_report(folder / "units.rpt"), f"{label} units.rpt")
            found[f"setup_{corner}"] = worst_slack(read_report(folder / "setup_worst.rpt"), unit,
                                                   f"{label} setup_worst.rpt")
            found[f"hold_{corner}"] = worst_slack(read_report(folder / "hold_worst.rpt"), unit,
                                                  f"{label} hold_worst.rpt")
            found[f"derate_{corner}"] = derate_percent(read_report(folder / "constraints.sdc"),
                                                       f"{label} constraints.sdc")
            if self.crossings.is_file():
                unlisted = unlisted_crossings(read_report(folder / "crossings.rpt"), f"{label} crossings.rpt")
                if unlisted:
                    raise FlowError(f"{label}: {unlisted} clock-domain crossings start at registers that "
                                    f"{self.crossings.name} does not list, see {folder / 'crossings.rpt'}")
        return found


def harden(design, corners, skip_flow, echo, failures):
    """Run one design and its blocks through the flow and time each, keeping any failure."""
    try:
        if not skip_flow:
            design.clear()
        for part in (*design.blocks, design):
            if not skip_flow:
                part.run_flow(echo)
            for corner in corners:
                part.run_timing(corner, echo)
    except FlowError as error:
        failures.append(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="folder of the flow's work folders (default: build/flow)")
    parser.add_argument("--design", action="append", choices=sorted(SHORT_NAMES),
                        help="harden this design; give it again for more (default: purlin_rx and purlin_tx)")
    parser.add_argument("--set", action="append", default=[], metavar="VARIABLE=VALUE",
                        help="pass a setting to the stock flow's make, for example CORE_UTILIZATION=30")
    parser.add_argument("--reuse", action="store_true",
                        help="time and read the finished layouts in the work folder without running the flow")
    args = parser.parse_args(argv)
    for setting in args.set:
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*=\S+", setting):
            parser.error(f"--set takes VARIABLE=VALUE, got {setting!r}")
    chosen = tuple(dict.fromkeys(args.design)) if args.design else DESIGNS
    started = time.monotonic()
    lock = threading.Lock()

    def echo(message):
        with lock:
            print(message, flush=True)

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1
    if shutil.which("openroad") is None:
        print("flow: openroad is not installed", file=sys.stderr)
        return 1

    # Harden the designs side by side, each block before its parent
    work = args.work.resolve()
    slice_block = Design("rx_lane_slice", work, args.set, parent="purlin_rx")
    designs = {}
    for name in chosen:
        if name == "rx_lane_slice":
            if "purlin_rx" not in chosen:
                designs[name] = slice_block
        elif name == "purlin_rx":
            designs[name] = Design(name, work, args.set, blocks=[slice_block])
        else:
            designs[name] = Design(name, work, args.set)
    corners = tuple(CORNER_LIBERTY)
    failures = []
    workers = [threading.Thread(target=harden, args=(design, corners, args.reuse, echo, failures))
               for design in designs.values()]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    if failures:
        for failure in failures:
            print(f"flow: {failure}", file=sys.stderr)
        return 1
    parts = {}
    for design in designs.values():
        for part in (*design.blocks, design):
            parts[part.name] = part
    chosen = tuple(parts)

    # Read the figures
    try:
        figures = {name: part.figures(corners) for name, part in parts.items()}
        for name in chosen:
            for corner in corners:
                echo(f"flow: {name} {corner}: setup slack {figures[name][f'setup_{corner}']:.3f} ns, "
                     f"hold slack {figures[name][f'hold_{corner}']:.3f} ns")
        results = {
            "route_violations": sum(figures[name]["violations"] for name in chosen),
            "setup_slack_ns": worst([figures[name][f"setup_{corner}"] for name in chosen for corner in corners],
                                    "setup slack"),
            "hold_slack_ns": worst([figures[name][f"hold_{corner}"] for name in chosen for corner in corners],
                                   "hold slack"),
            "derate_pct": worst([figures[name][f"derate_{corner}"] for name in chosen for corner in corners],
                                "derate"),
        }
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in chosen:
        results[f"cells_{SHORT_NAMES[name]}"] = figures[name]["cells"]
    for name in chosen:
        results[f"area_{SHORT_NAMES[name]}_um2"] = figures[name]["area"]
    for name in chosen:
        for corner in corners:
            results[f"setup_{SHORT_NAMES[name]}_{corner}_ns"] = figures[name][f"setup_{corner}"]
            results[f"hold_{SHORT_NAMES[name]}_{corner}_ns"] = figures[name][f"hold_{corner}"]
        results[f"violations_{SHORT_NAMES[name]}"] = figures[name]["violations"]

    # Give each stage's wall and CPU time
    if not args.reuse:
        try:
            for name in chosen:
                for stage, (wall, cpu) in parts[name].stage_times().items():
                    echo(f"flow: {name} {stage}: {wall:.0f} s wall, {cpu:.0f} s CPU")
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = usage.ru_utime + usage.ru_stime
    results["wall_s"] = time.monotonic() - started

    for key, value in results.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
