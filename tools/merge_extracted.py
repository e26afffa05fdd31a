#!/usr/bin/env python3
"""Merged extracted netlists"""

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/frontend.toml")
EXTRACTED = Path("build/extracted")
MERGED = EXTRACTED / "merged"
SCRIPT = "tools/merge_extracted.py"
MULTIPLIERS = ("m", "mult")
MOS_MODEL = re.compile(r"(^|_)[np]fet(_|$)", re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb", "sb": "sa"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


def report(message):
    print(f"merge_extracted: {message}", flush=True)


def number(text):
    """Return the value of a SPICE number such as 1.5, 2e-15 or 3f, or None for anything else."""
    match = NUMBER.match(text)
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def count(value):
    """Write a device count as an integer where it is one."""
    return str(int(value)) if value == int(value) else f"{value:.12g}"


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list

    def line(self, multipliers=None):
        params = [f"{key}={value}" for key, value in self.params]
        if multipliers:
            params += [f"{key}={count(value)}" for key, value in multipliers.items()]
        return " ".join([self.name, *self.nodes, self.model, *params])


# Read the netlist

def logical_lines(text):
    """Yield each line number and line, with continuation lines joined to the line they continue."""
    pending = None
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+") and pending is not None:
            pending = (pending[0], pending[1] + " " + stripped[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (line_number, raw.rstrip())
    if pending is not None:
        yield pending


def parse_device(line, where):
    """Split an X or M line into its name, nodes, model and parameters."""
    tokens = re.sub(r"\s*=\s*", "=", line.split("$")[0].strip()).split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, named = tokens[1:first], tokens[first:]
    if len(positional) < 2:
        raise MergeError(f"{where}: garbled device line, it needs nodes and a model: '{line.strip()}'")
    params = []
    for token in named:
        key, _, value = token.partition("=")
        if not key or not value:
            raise MergeError(f"{where}: garbled device line, '{token}' is no parameter: '{line.strip()}'")
        params.append((key, value))
    device = Device(tokens[0], positional[:-1], positional[-1], params)
    mos = tokens[0][0] in "mM" or MOS_MODEL.search(device.model)
    if mos and len(device.nodes) != 4:
        raise MergeError(f"{where}: garbled device line, a transistor needs four nodes: '{line.strip()}'")
    for key, value in params:
        if key.lower() in MULTIPLIERS and number(value) is None:
            raise MergeError(f"{where}: garbled device line, {key} must be a number: '{line.strip()}'")
    return device, bool(mos)


def parameter_key(params):
    """Return parameters other than the multipliers as a sorted tuple, numbers by value."""
    kept = []
    for key, value in params:
        if key.lower() in MULTIPLIERS:
            continue
        parsed = number(value)
        kept.append((key.lower(), parsed if parsed is not None else value.lower()))
    return tuple(sorted(kept))


def device_key(device, mos):
    """Return what two devices must share to be merged.

    Drain and source are interchangeable in the kit's transistor models, so a finger whose drain and source
    were extracted the other way round is compared with both sides and their area parameters exchanged."""
    nodes = [node.lower() for node in device.nodes]
    params = parameter_key(device.params)
    key = (device.name[0].lower(), device.model.lower(), tuple(nodes), params)
    if not mos:
        return key
    drain, gate, source, bulk = nodes
    swapped = tuple(sorted((SWAPPED.get(name, name), value) for name, value in params))
    other = (device.name[0].lower(), device.model.lower(), (source, gate, drain, bulk), swapped)
    return min(key, other, key=repr)


def capacitor(line, where):
    """Return the two nets and the value of a plain capacitor, or None for one that is not plain."""
    tokens = line.split("$")[0].split()
    if len(tokens) < 4:
        raise MergeError(f"{where}: garbled capacitor line, it needs two nets and a value: '{line.strip()}'")
    value = number(tokens[3])
    if value is None and len(tokens) == 4:
        raise MergeError(f"{where}: garbled capacitor line, '{tokens[3]}' is no value: '{line.strip()}'")
    if value is None or len(tokens) > 4:
        return None
    return tokens[0], tokens[1], tokens[2], value


# Merge

def multipliers(device):
    """Return the device's m and mult, each 1 where the line gives none, and whether mult was given."""
    values = {name: 1.0 for name in MULTIPLIERS}
    for key, value in device.params:
        if key.lower() in values:
            values[key.lower()] = number(value)
    return values, any(key.lower() == "mult" for key, _ in device.params)


def merged_device(members):
    """Return one line for a group of identical parallel devices."""
    device = members[0]
    totals = {name: 0.0 for name in MULTIPLIERS}
    given = False
    for member in members:
        values, has_mult = multipliers(member)
        given |= has_mult
        for name in totals:
            totals[name] += values[name]

    # Sum mult beside m. The kit's mult scales a device's mismatch, not its current, so the merged device
    # keeps the spread of its fingers' average. A primitive M line and a model from outside the kit take no mult.
    if device.name[0].lower() == "m" or not (given or device.model.lower().startswith("sky130_fd_pr__")):
        del totals["mult"]
    kept = [(key, value) for key, value in device.params if key.lower() not in MULTIPLIERS]
    return Device(device.name, device.nodes, device.model, kept).line(totals)


def merge(text, cell, source):
    """Return the merged netlist of one cell and its device and capacitor counts before and after."""
    lines = list(logical_lines(text))
    subcircuits = [line.split()[1].lower() for _, line in lines
                   if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell.lower() not in subcircuits:
        raise MergeError(f"{source} holds no subcircuit named {cell}")

    # Group devices and plain capacitors by what they share
    entries = []
    groups = {}
    before = {"devices": 0, "capacitors": 0}
    after = {"devices": 0, "capacitors": 0}
    for line_number, line in lines:
        where = f"{source} line {line_number}"
        letter = line.lstrip()[:1].lower()
        if letter in ("x", "m"):
            device, mos = parse_device(line, where)
            key, member, kind = ("device", device_key(device, mos)), device, "devices"
        elif letter == "c":
            plain = capacitor(line, where)
            if plain is None:
                before["capacitors"] += 1
                after["capacitors"] += 1
                entries.append(line)
                continue
            key, member, kind = ("capacitor", tuple(sorted(net.lower() for net in plain[1:3]))), plain, "capacitors"
        else:
            entries.append(line)
            continue
        before[kind] += 1
        if key not in groups:
            groups[key] = (kind, line, [])
            entries.append(groups[key])
            after[kind] += 1
        groups[key][2].append(member)

    # Write each group at the place of its first member
    merged = [f"* {cell}, generated from signoff's extraction by {SCRIPT}"]
    for entry in entries:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        kind, first_line, members = entry
        if len(members) == 1:
            merged.append(first_line)
        elif kind == "devices":
            merged.append(merged_device(members))
        else:
            name, first, second, _ = members[0]
            merged.append(f"{name} {first} {second} {sum(member[3] for member in members):.12g}")
    return "\n".join(merged) + "\n", before, after


# Find the cells and their extraction

def library_cells(config):
    """Return the cells that a signoff configuration lists."""
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise MergeError(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MergeError(f"cannot read {config}: {error}") from None
    cells = list(table.get("library", {}).get("cells", []))
    cells += [entry["name"] for entry in table.get("cell", []) if "name" in entry and entry["name"] not in cells]
    return cells


def shown(path):
    """Name a path from the project's root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def extract(config, cells):
    """Run signoff's extraction of the cells into build/extracted."""
    command = ["signoff", "extract", str(shown(config)), *cells]
    report(f"running {' '.join(command)}")
    try:
        result = subprocess.run(command, cwd=ROOT)
    except FileNotFoundError:
        raise MergeError("signoff is not installed") from None
    if result.returncode != 0:
        raise MergeError(f"{' '.join(command)} failed with exit code {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Merge identical parallel devices of signoff's extracted netlists into one device each.")
    parser.add_argument("cells", nargs="*", help="cells to merge (default: every cell of the configuration)")
    parser.add_argument("--config", type=Path, default=ROOT / CONFIG,
                        help=f"configuration that lists the cells (default: {CONFIG})")
    parser.add_argument("--input", type=Path,
                        help="read CELL.spice from this folder instead of running signoff extract")
    parser.add_argument("--output", type=Path, default=ROOT / MERGED,
                        help=f"folder to write CELL.spice into (default: {MERGED})")
    args = parser.parse_args(argv)
    try:
        known = library_cells(args.config)
        cells = args.cells or known
        unknown = [cell for cell in cells if cell not in known]
        if unknown:
            raise MergeError(f"unknown cell {', '.join(unknown)}, {shown(args.config)} lists {', '.join(known)}")
        if args.input:
            folder = args.input
        else:
            extract(args.config, cells)
            folder = ROOT / EXTRACTED

        # Merge every cell before writing any
        results = {}
        for cell in cells:
            path = folder / f"{cell}.spice"
            try:
                text = path.read_text()
            except OSError as error:
                raise MergeError(f"cannot read {shown(path)}: {error.strerror}") from None
            results[cell] = merge(text, cell, shown(path))
    except MergeError as error:
        print(f"merge_extracted: error: {error}", file=sys.stderr)
        return 1

    # Write the merged netlists
    args.output.mkdir(parents=True, exist_ok=True)
    for cell, (text, before, after) in results.items():
        path = args.output / f"{cell}.spice"
        path.write_text(text)
        report(f"{cell}: {before['devices']} devices to {after['devices']}, "
               f"{before['capacitors']} capacitors to {after['capacitors']}, wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
