#!/usr/bin/env python3
"""Sizing tables from the kit"""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_header import ROOT, corners, header  # noqa: E402

# Devices and sweep
DEVICES = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p"}
INVERTER = "inverter"
# The kit's nfet_01v8_lvt bins start at L 0.15 um like the other two devices.
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0)
DEFAULT_CORNERS = ("tt", "ss", "ff")
WIDTH = 5.0
DIFFUSION = 0.29
SWEEP_STEP = 0.005
ROW_STEP = 0.01
VDS_STEP = 0.01
AC_FREQUENCY = 1e6

# Inverter bench
INVERTER_WIDTHS = (1.0, 2.0, 4.0)
INVERTER_LENGTH = 0.15
LOADS_FF = (0, 5, 10, 20, 40)
EDGE_PS = 40
SOURCE_OHMS = 50
RISE_START_PS = 100
FALL_START_PS = 1600
STOP_PS = 3200

TOLERANCE = 1e-3
TABLES = ROOT / "tables"
WORK = ROOT / "build" / "tables"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

GMID_COLUMNS = ("l_um", "vgs", "id_per_um", "gm_over_id", "gds_over_id", "intrinsic_gain", "cgg_per_um", "ft_ghz")
GMID_MEANINGS = (
    "l_um: drawn gate length (um)",
    "vgs: gate-source voltage magnitude |VGS| (V)",
    "id_per_um: drain current magnitude per um of width (A/um), read at the source terminal "
    "so that drain junction leakage and gmin stay out of it",
    "gm_over_id: gm/ID (1/V), central difference of ln(ID) over +-5 mV of VGS",
    "gds_over_id: gds/ID (1/V), central difference of ID over +-10 mV of VDS",
    "intrinsic_gain: gm/gds (V/V)",
    "cgg_per_um: total gate capacitance per um of width (F/um), overlap and fringe included, "
    "from the imaginary part of the gate current in a 1 MHz AC run at each bias point",
    "ft_ghz: gm/(2 pi cgg) (GHz)",
)
DELAY_COLUMNS = ("wn_um", "wp_um", "load_ff", "rise_ps", "fall_ps")
DELAY_MEANINGS = (
    "wn_um: nfet_01v8 width of the inverter under test (um), L 0.15 um",
    "wp_um: pfet_01v8 width of the inverter under test (um), L 0.15 um",
    "load_ff: ideal load capacitor on the output (fF)",
    "rise_ps: 50% input fall to 50% output rise (ps)",
    "fall_ps: 50% input rise to 50% output fall (ps)",
)
SLOPE_COLUMNS = ("wn_um", "wp_um", "rise_ps_per_ff", "fall_ps_per_ff", "intrinsic_ps",
                 "rise_intrinsic_ps", "fall_intrinsic_ps")
SLOPE_MEANINGS = (
    "wn_um: nfet_01v8 width of the inverter under test (um), L 0.15 um",
    "wp_um: pfet_01v8 width of the inverter under test (um), L 0.15 um",
    "rise_ps_per_ff: least-squares slope of rise_ps against load_ff (ps/fF)",
    "fall_ps_per_ff: least-squares slope of fall_ps against load_ff (ps/fF)",
    "intrinsic_ps: mean of the rise and fall intercepts at zero load (ps)",
    "rise_intrinsic_ps: intercept of the rise fit at zero load (ps)",
    "fall_intrinsic_ps: intercept of the fall fit at zero load (ps)",
)


class TableError(Exception):
    """A failed simulation, an unknown corner or a missing measurement."""


def report(message):
    print(f"gmid_tables: {message}", flush=True)


def junctions(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def corner_info(name):
    known = corners()
    if name not in known:
        raise TableError(f"unknown corner '{name}', expected one of {', '.join(sorted(known))}")
    return known[name]


def corner_line(name, info):
    return (f"corner {name}: process {info['process']}, vdd {info['vdd']} V, {info['temp']} C, "
            f"res {info.get('res', 'typical')}, cap {info.get('cap', 'typical')}")


# Simulation

def run_ngspice(deck_text, corner, folder, outputs):
    """Write the deck and the corner's header into its own folder, run ngspice and check its outputs."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise TableError("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(corner))
    (folder / "deck.spice").write_text(deck_text)

    result = subprocess.run([executable, "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    markers = ("Error", "error:", "aborted", "Timestep too small", "singular matrix")
    if result.returncode != 0 or any(marker in log for marker in markers):
        first = next((line.strip() for line in log.splitlines() if any(marker in line for marker in markers)),
                     f"exit status {result.returncode}")
        raise TableError(f"ngspice failed in {folder} ({first}), see {folder / 'ngspice.log'}")
    for name in outputs:
        if not (folder / name).is_file():
            raise TableError(f"ngspice wrote no {name} in {folder}, see {folder / 'ngspice.log'}")


def load_columns(path, columns, rows=None, named=True):
    """Read a wrdata file and check its shape."""
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1 if named else 0)
    except ValueError as error:
        raise TableError(f"garbled simulation output {path}: {error}") from error
    if data.shape[1] != columns or (rows is not None and data.shape[0] != rows) or not np.all(np.isfinite(data)):
        raise TableError(f"measurement missing in {path}: got {data.shape[0]} rows of {data.shape[1]} columns")
    return data


def row_count(vdd):
    return int(math.floor(vdd / ROW_STEP + 1e-6)) + 1


# gm/ID sweep

def device_deck(device, lengths, vdd):
    polarity = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    half = vdd / 2
    lines = [f"gm/ID sweep of {model}", ".include header.spice", ".options reltol=1e-6 abstol=1e-16"]

    # Bias sources
    # The pfet's source rail sits at 0 V with gate and drain below it. A rail at vdd leaves the kit's
    # source resistor between two nodes near 1.8 V, which hides currents below about 1e-16 A.
    if polarity == "n":
        lines += ["vgate gate 0 dc 0 ac 1", f"vdrain drain 0 dc {half:.6g}"]
    else:
        lines += ["vgate 0 gate dc 0 ac 1", f"vdrain 0 drain dc {half:.6g}"]

    # Devices with their own gate and source ammeters
    for index, length in enumerate(lengths):
        source = f"vs{index} s{index} 0 dc 0" if polarity == "n" else f"vs{index} 0 s{index} dc 0"
        lines += [
            f"vg{index} gate g{index} dc 0",
            source,
            f"x{index} drain g{index} s{index} 0 {model} w={WIDTH:g} l={length:g} nf=1 {junctions(WIDTH)}",
        ]

    sources = " ".join(f"i(vs{index})" for index in range(len(lengths)))
    gates = " ".join(f"i(vg{index})" for index in range(len(lengths)))
    sweep = f"dc vgate {-SWEEP_STEP:.6g} {vdd + SWEEP_STEP:.6g} {SWEEP_STEP:.6g}"
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]

    # Sweep VGS at three drain voltages
    for name, drain in (("dc_low.txt", half - VDS_STEP), ("dc_high.txt", half + VDS_STEP), ("dc_mid.txt", half)):
        lines += [f"alter vdrain dc = {drain:.6g}", sweep, f"wrdata {name} {sources}"]

    # Run one AC point per table row
    lines += [
        "unset wr_vecnames",
        "set appendwrite",
        "let point = 0",
        f"while point < {row_count(vdd)}",
        f"  let bias = point * {ROW_STEP}",
        "  alter vgate dc = bias",
        f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"  wrdata ac.txt {gates}",
        "  destroy",
        "  let point = point + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_rows(folder, lengths, vdd):
    """Turn the sweeps into table rows."""
    count = len(lengths)
    rows = row_count(vdd)
    middle = load_columns(folder / "dc_mid.txt", count + 1)
    low = load_columns(folder / "dc_low.txt", count + 1)
    high = load_columns(folder / "dc_high.txt", count + 1)
    gate = load_columns(folder / "ac.txt", 1 + 2 * count, rows, named=False)
    if low.shape != middle.shape or high.shape != middle.shape:
        raise TableError(f"measurement missing in {folder}: the three DC sweeps differ in length")
    sweep = middle[:, 0]

    # Locate each row on the sweep
    indices = []
    for row in range(rows):
        vgs = row * ROW_STEP
        index = int(round((vgs + SWEEP_STEP) / SWEEP_STEP))
        if index + 1 >= len(sweep) or abs(sweep[index] - vgs) > 1e-6:
            raise TableError(f"measurement missing in {folder}: no sweep point at |VGS| = {vgs:.3f} V")
        indices.append(index)
    indices = np.array(indices)
    vgs = sweep[indices]

    table = []
    for column, length in enumerate(lengths):
        current = middle[:, 1 + column]
        if np.any(current <= 0) or np.any(low[:, 1 + column] <= 0) or np.any(high[:, 1 + column] <= 0):
            raise TableError(f"nonpositive drain current in {folder} at L {length:g}")

        # Differentiate the sweeps
        logarithm = np.log(current)
        gm_over_id = (logarithm[indices + 1] - logarithm[indices - 1]) / (sweep[indices + 1] - sweep[indices - 1])
        drain_current = current[indices]
        gm = gm_over_id * drain_current
        gds = (high[indices, 1 + column] - low[indices, 1 + column]) / (2 * VDS_STEP)
        if np.any(gds <= 0):
            raise TableError(f"nonpositive gds in {folder} at L {length:g}")

        # Take cgg from the gate current
        imaginary = gate[:, 2 + 2 * column]
        if not (np.all(imaginary > 0) or np.all(imaginary < 0)):
            raise TableError(f"gate current changes sign in {folder / 'ac.txt'} at L {length:g}")
        cgg = np.abs(imaginary) / (2 * math.pi * AC_FREQUENCY)
        ft = gm / (2 * math.pi * cgg)

        for k in range(rows):
            table.append((length, vgs[k], drain_current[k] / WIDTH, gm_over_id[k], gds[k] / drain_current[k],
                          gm[k] / gds[k], cgg[k] / WIDTH, ft[k] / 1e9))
    return table


def gmid_table(device, corner, lengths, work):
    info = corner_info(corner)
    vdd = float(info["vdd"])
    folder = work / corner / device
    report(f"{corner} {device}: L {', '.join(f'{length:g}' for length in lengths)} um in {folder}")
    run_ngspice(device_deck(device, lengths, vdd), corner, folder, ("dc_low.txt", "dc_high.txt", "dc_mid.txt", "ac.txt"))
    rows = device_rows(folder, lengths, vdd)

    comments = [
        f"gm/ID table of sky130_fd_pr__{device}, generated by tools/gmid_tables.py",
        "Do not edit by hand. Rerun the generator instead.",
        corner_line(corner, info),
        f"|VGS| swept from 0 to {vdd:g} V at |VDS| = {vdd / 2:g} V, source and bulk at the rail, "
        f"W = {WIDTH:g} um, one finger, ad/as = W*{DIFFUSION}, pd/ps = 2*(W+{DIFFUSION})",
        "gm and gds are numerical derivatives of the DC sweeps at the terminals, so the kit's source and "
        "drain series resistance is included",
        *GMID_MEANINGS,
    ]
    if DEVICES[device] == "p":
        comments.insert(4, "The rail is held at 0 V in the simulation with gate and drain below it, "
                           "which resolves the smallest currents")
    formats = ("{:g}", "{:.2f}") + ("{:.6g}",) * 6
    return comments, GMID_COLUMNS, [[fmt.format(value) for fmt, value in zip(formats, row)] for row in rows]


# Inverter delay

def inverter_tag(size, load):
    return f"w{size}_c{load}"


def inverter_deck(vdd):
    lines = [
        "inverter delay against load",
        ".include header.spice",
        f"vrail vdd 0 dc {vdd:.6g}",
        f"vsource source 0 pulse(0 {vdd:.6g} {RISE_START_PS}p {EDGE_PS}p {EDGE_PS}p "
        f"{FALL_START_PS - RISE_START_PS - EDGE_PS}p {2 * STOP_PS}p)",
    ]

    # Shaping inverter, inverter under test and load per case
    for index, width in enumerate(INVERTER_WIDTHS):
        wp = 2 * width
        nfet = f"sky130_fd_pr__nfet_01v8 w={width:g} l={INVERTER_LENGTH:g} nf=1 {junctions(width)}"
        pfet = f"sky130_fd_pr__pfet_01v8 w={wp:g} l={INVERTER_LENGTH:g} nf=1 {junctions(wp)}"
        for load in LOADS_FF:
            tag = inverter_tag(index, load)
            lines += [
                f"rsource_{tag} source a_{tag} {SOURCE_OHMS}",
                f"xshapen_{tag} in_{tag} a_{tag} 0 0 {nfet}",
                f"xshapep_{tag} in_{tag} a_{tag} vdd vdd {pfet}",
                f"xdutn_{tag} out_{tag} in_{tag} 0 0 {nfet}",
                f"xdutp_{tag} out_{tag} in_{tag} vdd vdd {pfet}",
            ]
            if load:
                lines.append(f"cload_{tag} out_{tag} 0 {load}f")

    nodes = " ".join(f"v(in_{inverter_tag(i, load)}) v(out_{inverter_tag(i, load)})"
                     for i in range(len(INVERTER_WIDTHS)) for load in LOADS_FF)
    lines += [
        ".control",
        f"tran 0.2p {STOP_PS}p 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata tran.txt {nodes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing(time, wave, level, rising, start, stop):
    """Return the first time in [start, stop) where wave crosses level in the given direction."""
    before, after = wave[:-1], wave[1:]
    if rising:
        found = (before < level) & (after >= level)
    else:
        found = (before > level) & (after <= level)
    found &= (time[:-1] >= start) & (time[1:] < stop)
    hits = np.nonzero(found)[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def delay(time, input_wave, output_wave, level, output_rising, start, stop):
    entry = crossing(time, input_wave, level, not output_rising, start, stop)
    exit_ = crossing(time, output_wave, level, output_rising, start, stop) if entry is not None else None
    if entry is None or exit_ is None or exit_ < entry:
        return None
    return exit_ - entry


def inverter_tables(corner, work):
    info = corner_info(corner)
    vdd = float(info["vdd"])
    folder = work / corner / INVERTER
    report(f"{corner} inverter: nfet W {', '.join(f'{w:g}' for w in INVERTER_WIDTHS)} um, "
           f"loads {', '.join(str(load) for load in LOADS_FF)} fF in {folder}")
    run_ngspice(inverter_deck(vdd), corner, folder, ("tran.txt",))
    data = load_columns(folder / "tran.txt", 1 + 2 * len(INVERTER_WIDTHS) * len(LOADS_FF))
    time = data[:, 0]
    stop = STOP_PS * 1e-12
    switch = FALL_START_PS * 1e-12

    # Measure both edges of every case
    delays = []
    slopes = []
    column = 1
    for index, width in enumerate(INVERTER_WIDTHS):
        rises, falls = [], []
        for load in LOADS_FF:
            input_wave, output_wave = data[:, column], data[:, column + 1]
            column += 2
            rise = delay(time, input_wave, output_wave, vdd / 2, True, 0.0, switch)
            fall = delay(time, input_wave, output_wave, vdd / 2, False, switch, stop)
            if rise is None or fall is None:
                raise TableError(f"measurement missing in {folder}: no 50% delay for W {width:g} um at {load} fF")
            rises.append(rise * 1e12)
            falls.append(fall * 1e12)
            delays.append((width, 2 * width, load, rise * 1e12, fall * 1e12))

        # Fit delay against load
        rise_slope, rise_intercept = np.polyfit(LOADS_FF, rises, 1)
        fall_slope, fall_intercept = np.polyfit(LOADS_FF, falls, 1)
        slopes.append((width, 2 * width, rise_slope, fall_slope, (rise_intercept + fall_intercept) / 2,
                       rise_intercept, fall_intercept))

    bench = (f"Each case is an ideal {vdd:g} V pulse with {EDGE_PS} ps linear edges behind {SOURCE_OHMS} ohm, "
             "a like inverter that shapes the edge, the inverter under test and its load")
    common = ["Do not edit by hand. Rerun the generator instead.", corner_line(corner, info), bench,
              f"Every device has one finger with ad/as = W*{DIFFUSION} and pd/ps = 2*(W+{DIFFUSION})"]
    delay_comments = ["Inverter delay table, generated by tools/gmid_tables.py", *common, *DELAY_MEANINGS]
    slope_comments = ["Inverter delay slope table, generated by tools/gmid_tables.py", *common,
                      f"Fits use the loads {', '.join(str(load) for load in LOADS_FF)} fF of the inverter delay table",
                      *SLOPE_MEANINGS]
    delay_rows = [[f"{row[0]:g}", f"{row[1]:g}", f"{row[2]:g}", f"{row[3]:.6g}", f"{row[4]:.6g}"] for row in delays]
    slope_rows = [[f"{row[0]:g}", f"{row[1]:g}"] + [f"{value:.6g}" for value in row[2:]] for row in slopes]
    return (delay_comments, DELAY_COLUMNS, delay_rows), (slope_comments, SLOPE_COLUMNS, slope_rows)


# Files

def write_table(path, comments, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {comment}" for comment in comments] + [",".join(columns)] + [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    report(f"wrote {path} ({len(rows)} rows)")


def read_table(path):
    comments, body = [], []
    for line in path.read_text().splitlines():
        (comments if line.startswith("#") else body).append(line)
    if not body:
        raise TableError(f"{path} has no column line")
    return comments, body[0].split(","), [line.split(",") for line in body[1:]]


def same_value(left, right):
    try:
        a, b = float(left), float(right)
    except ValueError:
        return left == right
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b)) or a == b


def compare(generated, committed):
    """Return the differences between a regenerated table and its committed copy."""
    if not committed.is_file():
        return [f"{committed} is missing"]
    try:
        new_comments, new_columns, new_rows = read_table(generated)
        old_comments, old_columns, old_rows = read_table(committed)
    except TableError as error:
        return [str(error)]
    if new_comments != old_comments:
        return [f"{committed}: comment lines differ from the generator's"]
    if new_columns != old_columns or len(new_rows) != len(old_rows):
        return [f"{committed}: columns or row count differ from the generator's"]
    differences = []
    for number, (new, old) in enumerate(zip(new_rows, old_rows), start=1):
        if len(new) != len(old):
            differences.append(f"{committed}: row {number} has {len(old)} fields, generator gives {len(new)}")
            continue
        for name, a, b in zip(new_columns, new, old):
            if not same_value(a, b):
                differences.append(f"{committed}: row {number} {name} is {b}, generator gives {a}")
    return differences


def generate(corner_names, devices, lengths, out, work):
    written = []
    for corner in corner_names:
        corner_info(corner)
        for device in devices:
            if device == INVERTER:
                delays, slopes = inverter_tables(corner, work)
                for name, table in ((f"inverter_delay_{corner}.csv", delays), (f"inverter_slope_{corner}.csv", slopes)):
                    write_table(out / name, *table)
                    written.append(out / name)
            else:
                path = out / f"gmid_{device}_{corner}.csv"
                write_table(path, *gmid_table(device, corner, lengths, work))
                written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the gm/ID and inverter delay tables from ngspice runs.")
    parser.add_argument("--corner", nargs="+", default=list(DEFAULT_CORNERS), help="corners to run (default: tt ss ff)")
    parser.add_argument("--device", nargs="+", choices=[*DEVICES, INVERTER], default=[*DEVICES, INVERTER],
                        help="tables to make (default: all)")
    parser.add_argument("--length", nargs="+", type=float, default=list(LENGTHS), help="gate lengths in um")
    parser.add_argument("--out", type=Path, default=TABLES, help="folder for the tables")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the simulation runs")
    parser.add_argument("--check", action="store_true",
                        help="regenerate into the work folder and compare with the tables in --out")
    args = parser.parse_args(argv)

    try:
        for corner in args.corner:
            corner_info(corner)
        if any(length <= 0 for length in args.length):
            raise TableError("gate lengths must be positive")
        out = args.work if args.check else args.out
        written = generate(args.corner, args.device, args.length, out.resolve(), args.work.resolve())
    except TableError as error:
        print(f"gmid_tables: {error}", file=sys.stderr)
        return 2

    if not args.check:
        report(f"done, {len(written)} tables")
        return 0

    # Compare with the committed tables
    differences = []
    for path in written:
        found = compare(path, args.out / path.name)
        report(f"check {path.name}: {'differs' if found else 'matches'}")
        differences += found
    for line in differences[:50]:
        print(f"gmid_tables: {line}", file=sys.stderr)
    if differences:
        print(f"gmid_tables: {len(differences)} differences beyond {TOLERANCE:.1%}", file=sys.stderr)
        return 1
    report("every table matches the generator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
