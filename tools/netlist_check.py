#!/usr/bin/env python3
"""Netlist check of the receive logic"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHOWN = 4
TIMEOUT = 900

# Keep the logic as word-level cells but split the flip-flops into bits, so that synthesis
# merges the same flip-flops as the flow's synth does, in a third of its time. Mark the
# register variables before any optimisation, while each flop's Q still drives the wire
# it was declared as, so that a start is named where it was declared.
SCRIPT = """\
read_slang -I {include} {files} --top {top}
hierarchy -check -top {top}
proc
select -set registers t:$*ff* %co:+[Q] w:* %i
setattr -set netlist_register 1 @registers
flatten
opt_expr
opt_clean
opt
memory -nomap
memory_map
opt -full
simplemap t:$*dff*
opt
stat
write_json {netlist}
"""

# Crossing list matcher
# Source the list at the global level first, as the flow does, and keep every name of the
# matcher in its own namespace so that the list cannot overwrite it.
MATCHER = r"""
set netlist_check_arguments $argv
set netlist_check_list [lindex $argv 0]
if {$netlist_check_list ne ""} {
    if {[catch {source $netlist_check_list} message]} {
        puts stderr "sourcing $netlist_check_list failed: $message"
        exit 3
    }
    if {![info exists crossing_list]} {
        puts stderr "$netlist_check_list does not set crossing_list"
        exit 3
    }
}

namespace eval netlist_check {
    proc read_lines {path} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {$text eq ""} { return {} }
        return [split [string trimright $text "\n"] "\n"]
    }

    proc plain {what text} {
        if {$text eq "" || [regexp {\s} $text]} {
            puts stderr "$what '$text' is empty or holds white space"
            exit 3
        }
    }

    proc matches {pattern names} {
        set found {}
        set index 0
        foreach name $names {
            if {[string match $pattern $name]} { lappend found $index }
            incr index
        }
        return $found
    }

    proc main {arguments} {
        lassign $arguments list_file clocks_file names_file direct_file
        set clocks [read_lines $clocks_file]
        set names [read_lines $names_file]
        if {$list_file ne ""} {
            set number 0
            foreach entry $::crossing_list {
                if {[catch {llength $entry} size] || $size != 3} {
                    puts stderr "entry $number of crossing_list is not {LAUNCH CAPTURE {PATTERN ...}}: $entry"
                    exit 3
                }
                lassign $entry from to patterns
                plain "launch clock of entry $number" $from
                plain "capture clock of entry $number" $to
                puts "entry $number $from $to"
                puts "launch $number [matches $from $clocks]"
                puts "capture $number [matches $to $clocks]"
                set index 0
                foreach pattern $patterns {
                    plain "pattern $index of entry $number" $pattern
                    puts "pattern $number $index $pattern"
                    puts "match $number $index [matches $pattern $names]"
                    incr index
                }
                incr number
            }
        }
        set index 0
        foreach pattern [read_lines $direct_file] {
            puts "direct $index [matches $pattern $names]"
            incr index
        }
        puts "end"
    }
}

netlist_check::main $netlist_check_arguments
"""

COARSE_FLOPS = {"$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce", "$dffsr", "$dffsre",
                "$aldff", "$aldffe"}
FINE_FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_[A-Z0-9]+_$")
UNCLOCKED = re.compile(r"^\$(ff|_FF_)$")
LATCH = re.compile(r"^\$(dlatch|adlatch|dlatchsr|_DLATCH_.*|_DLATCHSR_.*|_SR_.*)$")
MEMORY = re.compile(r"^\$mem.*$")
BUFFERS = {"$buf", "$pos", "$_BUF_"}
BITWISE = {"$and", "$or", "$xor", "$xnor", "$not", "$pos", "$buf", "$bweqx"}
CARRY = {"$add", "$sub", "$mul", "$neg", "$alu", "$lcu"}
CONSTANTS = {"0", "1", "x", "z"}


class CheckError(Exception):
    pass


def report(message):
    print(f"netlist_check: {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise CheckError(f"{name} is not on PATH, so the check cannot run")
    return path


def plural(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def spans(indices):
    """Return indices as a short list of ranges, such as 0-7, 9."""
    indices = sorted(set(indices))
    parts = []
    first = previous = indices[0]
    for index in indices[1:] + [None]:
        if index is not None and index == previous + 1:
            previous = index
            continue
        parts.append(str(first) if first == previous else f"{first}-{previous}")
        if index is not None:
            first = previous = index
    return ", ".join(parts)


def number(value):
    """Return a Yosys parameter as an integer, or 0 for a string or an unknown value."""
    if isinstance(value, int):
        return value
    if isinstance(value, str) and value and set(value) <= {"0", "1"}:
        return int(value, 2)
    return 0


# Synthesis

def synthesise(rtl, top, netlist, timeout):
    """Synthesise every .sv file of rtl with Yosys into the JSON netlist and return the seconds taken."""
    rtl = Path(rtl)
    if not rtl.is_dir():
        raise CheckError(f"no RTL folder {rtl}")
    files = sorted(rtl.glob("*.sv"))
    if not files:
        raise CheckError(f"no .sv files in {rtl}")
    yosys = tool("yosys")
    folder = Path(netlist).parent
    script = folder / f"{top}.ys"
    log = Path(netlist).with_suffix(".yosys.log")

    # Refuse white space, since read_slang takes a quoted path with its quotes
    for path in [rtl, netlist] + files:
        if re.search(r"\s", str(path)):
            raise CheckError(f"path '{path}' holds white space, which the Yosys script cannot take")
    script.write_text(SCRIPT.format(include=rtl, files=" ".join(str(path) for path in files), top=top,
                                    netlist=netlist))
    report(f"synthesise {top} from {plural(len(files), 'file')} in {rtl}")
    start = time.monotonic()
    try:
        result = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"Yosys did not finish {top} in {timeout} s") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        text = log.read_text(errors="replace") if log.is_file() else result.stdout + result.stderr
        errors = [line for line in text.splitlines() if "ERROR" in line or "error:" in line]
        tail = "\n".join((errors or text.splitlines())[-12:])
        raise CheckError(f"Yosys failed on {top} (exit {result.returncode}):\n{tail}")
    if not Path(netlist).is_file():
        raise CheckError(f"Yosys wrote no netlist {netlist}")
    report(f"synthesis took {seconds:.1f} s")
    return seconds


# Netlist

class Flop:
    """One bit of a flip-flop cell"""

    def __init__(self, cell, index, q, clock, inputs):
        self.cell = cell
        self.index = index
        self.q = q
        self.clock = clock
        self.inputs = inputs
        self.names = []
        self.clock_name = None

    @property
    def name(self):
        return self.names[0]

    def label(self):
        if len(self.names) == 1:
            return self.names[0]
        return f"{self.names[0]} (merged with {len(self.names) - 1} more)"


class Netlist:
    def __init__(self, path, top):
        self.path = Path(path)
        try:
            text = self.path.read_text()
            if not text.strip():
                raise CheckError(f"netlist {path} is empty")
            data = json.loads(text)
        except OSError as error:
            raise CheckError(f"cannot read netlist {path}: {error.strerror}") from None
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise CheckError(f"cannot parse netlist {path}: {error}") from None
        if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
            raise CheckError(f"netlist {path} holds no modules")
        module = data["modules"].get(top)
        if not isinstance(module, dict):
            raise CheckError(f"netlist {path} holds no module {top}")
        self.top = top
        try:
            self.read_module(data["modules"], module)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CheckError(f"netlist {path} is garbled ({type(error).__name__}: {error})") from None
        self.memo = {}

    def read_module(self, modules, module):
        self.wires = module["netnames"]
        self.cells = module["cells"]
        self.ports = module["ports"]

        # Name every bit after its public wires
        self.names = {}
        self.registers = set()
        for name, wire in self.wires.items():
            if wire.get("hide_name", 0):
                continue
            if "netlist_register" in wire.get("attributes", {}):
                self.registers.add(name)
            for position, bit in enumerate(wire["bits"]):
                if isinstance(bit, int):
                    self.names.setdefault(bit, []).append((name, self.wire_index(name, position)))

        # Map each bit to its driver
        self.drivers = {}
        for name, port in self.ports.items():
            if port["direction"] in ("input", "inout"):
                for position, bit in enumerate(port["bits"]):
                    if isinstance(bit, int):
                        self.drive(bit, ("port", name, position))
        for name, cell in self.cells.items():
            kind = cell["type"]
            if not kind.startswith("$") and kind in modules:
                raise CheckError(f"netlist {self.path} is not flat: cell {name} is an instance of {kind}")
            directions = cell["port_directions"]
            for pin, bits in cell["connections"].items():
                if pin not in directions:
                    raise CheckError(f"netlist {self.path}: cell {name} gives no direction for pin {pin}")
                if directions[pin] in ("output", "inout"):
                    for position, bit in enumerate(bits):
                        if isinstance(bit, int):
                            self.drive(bit, ("cell", name, pin, position))
                for bit in bits:
                    if not isinstance(bit, int) and bit not in CONSTANTS:
                        raise CheckError(f"netlist {self.path}: cell {name} pin {pin} has bit {bit!r}")

        # Split the flip-flops into bits
        self.flops = []
        self.flop_of = {}
        for name, cell in self.cells.items():
            kind = cell["type"]
            if UNCLOCKED.match(kind):
                raise CheckError(f"flip-flop {name} ({kind}) has no clock pin, which the check cannot follow")
            if LATCH.match(kind):
                raise CheckError(f"cell {name} is a latch ({kind}), which the check does not handle")
            if MEMORY.match(kind):
                raise CheckError(f"cell {name} is an unmapped memory ({kind}), which the check does not handle")
            if kind in COARSE_FLOPS or FINE_FLOP.match(kind):
                self.split_flop(name, cell)
        for flop in self.flops:
            flop.names = self.flop_names(flop)
            flop.clock_name = self.clock_of(flop)

    def drive(self, bit, driver):
        if bit in self.drivers:
            raise CheckError(f"netlist {self.path}: bit {bit} has two drivers, {self.drivers[bit][1]} and {driver[1]}")
        self.drivers[bit] = driver

    def wire_index(self, name, position):
        wire = self.wires[name]
        width = len(wire["bits"])
        offset = int(wire.get("offset", 0))
        if wire.get("upto", 0):
            return offset + width - 1 - position
        return offset + position

    def bit_label(self, name, index):
        wire = self.wires.get(name)
        if wire is not None and len(wire["bits"]) == 1 and int(wire.get("offset", 0)) == 0:
            return name
        return f"{name}[{index}]"

    def split_flop(self, name, cell):
        connections = cell["connections"]
        clock_pin = "CLK" if "CLK" in connections else "C"
        if clock_pin not in connections or "Q" not in connections:
            raise CheckError(f"flip-flop {name} ({cell['type']}) has no clock or no Q pin")
        if len(connections[clock_pin]) != 1:
            raise CheckError(f"flip-flop {name} has a clock pin {len(connections[clock_pin])} bits wide")
        width = len(connections["Q"])
        directions = cell["port_directions"]
        for index, q in enumerate(connections["Q"]):
            inputs = {}
            for pin, bits in connections.items():
                if pin == clock_pin or directions[pin] != "input":
                    continue
                if len(bits) == width:
                    inputs[pin] = bits[index]
                elif len(bits) == 1:
                    inputs[pin] = bits[0]
                else:
                    raise CheckError(f"flip-flop {name} has pin {pin} {len(bits)} bits wide beside Q {width}")
            flop = Flop(name, index, q, connections[clock_pin][0], inputs)
            if isinstance(q, int):
                self.flop_of[q] = flop
            self.flops.append(flop)

    def flop_names(self, flop):
        """Return the names of a flop bit, its declared register first."""
        if not isinstance(flop.q, int):
            return [f"{flop.cell}[{flop.index}]"]
        aliases = self.names.get(flop.q, [])
        declared = [self.bit_label(name, index) for name, index in aliases if name in self.registers]
        if declared:
            return sorted(declared, key=natural)
        if aliases:
            # Take the deepest alias for a register that synthesis made, such as a mapped memory word
            name, index = max(aliases, key=lambda alias: (alias[0].count("."), -len(alias[0]), alias[0]))
            return [self.bit_label(name, index)]
        return [f"{flop.cell}[{flop.index}]"]

    def clock_of(self, flop):
        """Return the clock that a flop bit's clock pin comes from, named as the SDC names it."""
        bit = flop.clock
        for _ in range(16):
            if not isinstance(bit, int):
                raise CheckError(f"flip-flop {flop.label()} has its clock tied to {bit}")
            driver = self.drivers.get(bit)
            if driver is None:
                raise CheckError(f"flip-flop {flop.label()} has an undriven clock")
            if driver[0] == "port":
                port, position = driver[1], driver[2]
                if len(self.ports[port]["bits"]) == 1:
                    return port
                return f"{port}{self.wire_index(port, position) if port in self.wires else position}"
            cell = self.cells[driver[1]]
            if cell["type"] not in BUFFERS:
                raise CheckError(f"flip-flop {flop.label()} takes its clock from {cell['type']} cell {driver[1]}, "
                                 f"not from a clock port")
            bit = cell["connections"]["A"][driver[3]]
        raise CheckError(f"flip-flop {flop.label()} takes its clock through too many buffers")

    def describe(self, bit):
        """Say what drives a bit."""
        if not isinstance(bit, int):
            return f"constant {bit}"
        driver = self.drivers.get(bit)
        if driver is None:
            return "nothing"
        if driver[0] == "port":
            port = driver[1]
            return f"input port {self.bit_label(port, self.wire_index(port, driver[2]))}" if port in self.wires \
                else f"input port {port}[{driver[2]}]"
        cell = self.cells[driver[1]]
        if bit in self.flop_of:
            return f"flip-flop {self.flop_of[bit].label()}"
        source = cell.get("attributes", {}).get("src", "")
        source = f" at {source.split('|')[0]}" if source else ""
        return f"{cell['type']} cell {driver[1]}{source}"

    # Combinational fan-in

    def dependencies(self, cell, pin, position):
        """Return the input bits that one output bit of a combinational cell depends on."""
        kind = cell["type"]
        connections = cell["connections"]
        directions = cell["port_directions"]
        inputs = [pin_name for pin_name in connections if directions[pin_name] == "input"]

        def operand(name, index):
            bits = connections.get(name, [])
            if index < len(bits):
                return [bits[index]]
            signed = number(cell.get("parameters", {}).get(f"{name}_SIGNED", 0))
            return [bits[-1]] if bits and signed else []

        def upto(name, index):
            bits = connections.get(name, [])
            return bits[:index + 1]

        # Bitwise cells
        if kind in BITWISE:
            return [bit for name in inputs for bit in operand(name, position)]

        # Multiplexers
        if kind == "$mux":
            return connections["A"][position:position + 1] + connections["B"][position:position + 1] \
                + connections["S"]
        if kind == "$bwmux":
            return [connections[name][position] for name in ("A", "B", "S")]
        if kind == "$pmux":
            width = len(connections["A"])
            return [connections["A"][position]] + connections["B"][position::width] + connections["S"]
        if kind == "$bmux":
            width = len(connections["Y"])
            return connections["A"][position::width] + connections["S"]
        if kind == "$demux":
            width = len(connections["A"])
            return [connections["A"][position % width]] + connections["S"]

        # Carry chains, where each bit depends on the bits below it
        if kind == "$fa":
            return [connections[name][position] for name in ("A", "B", "C")]
        if kind in CARRY:
            if kind == "$alu" and pin == "X":
                return operand("A", position) + operand("B", position) + connections["BI"]
            data = ("P", "G") if kind == "$lcu" else ("A", "B")
            bits = [bit for name in data for bit in upto(name, position)]
            return bits + [bit for name in inputs if name not in data for bit in connections[name]]

        # Any other cell, on every input
        return [bit for name in inputs for bit in connections[name]]

    def starts(self, bit):
        """Return the flop and port bits that start the paths into a bit, as a frozenset of driver keys."""
        memo = self.memo
        if not isinstance(bit, int):
            return frozenset()
        if bit in memo:
            return memo[bit]
        # Walk back depth first, keeping the open bits to find a loop
        stack = [bit]
        open_bits = {}
        while stack:
            current = stack[-1]
            if current in memo:
                stack.pop()
                continue
            driver = self.drivers.get(current)
            if driver is None:
                memo[current] = frozenset()
                stack.pop()
                continue
            if driver[0] == "port" or current in self.flop_of:
                memo[current] = frozenset([current])
                stack.pop()
                continue
            if current not in open_bits:
                cell = self.cells[driver[1]]
                inputs = [dependency for dependency in self.dependencies(cell, driver[2], driver[3])
                          if isinstance(dependency, int)]
                open_bits[current] = inputs
                for dependency in inputs:
                    if dependency in memo:
                        continue
                    if dependency in open_bits:
                        raise CheckError(f"combinational loop through {self.describe(dependency)}")
                    stack.append(dependency)
                continue
            # Share a single input's set rather than copy it, which keeps wide buses small
            sets = [memo[dependency] for dependency in open_bits.pop(current)]
            sets = [found for found in sets if found]
            if not sets:
                memo[current] = frozenset()
            elif all(found is sets[0] for found in sets):
                memo[current] = sets[0]
            else:
                memo[current] = frozenset().union(*sets)
            stack.pop()
        return memo[bit]


# Registered outputs

def check_registered(netlist, ports):
    """Report each named output port's registered bits and return the count of failed ports."""
    report(f"registered outputs of {netlist.top}")
    failed = 0
    rows = []
    for port in ports:
        entry = netlist.ports.get(port)
        if entry is None:
            rows.append((port, "-", "-", f"FAIL, {netlist.top} has no port {port}", []))
            failed += 1
            continue
        if entry["direction"] != "output":
            rows.append((port, "-", "-", f"FAIL, {port} is an {entry['direction']} port", []))
            failed += 1
            continue
        bad = []
        for position, bit in enumerate(entry["bits"]):
            if not (isinstance(bit, int) and bit in netlist.flop_of):
                index = netlist.wire_index(port, position) if port in netlist.wires else position
                bad.append((netlist.bit_label(port, index), netlist.describe(bit)))
        width = len(entry["bits"])
        registered = width - len(bad)
        verdict = "pass" if not bad else "FAIL"
        failed += bool(bad)
        rows.append((port, str(width), str(registered), verdict, bad))
    widths = [max(len(row[column]) for row in rows + [("port", "bits", "registered")]) for column in range(3)]
    print(f"  {'port':<{widths[0]}}  {'bits':>{widths[1]}}  {'registered':>{widths[2]}}  result")
    for port, width, registered, verdict, bad in rows:
        print(f"  {port:<{widths[0]}}  {width:>{widths[1]}}  {registered:>{widths[2]}}  {verdict}")
        for label, driver in bad[:SHOWN]:
            print(f"      {label} is driven by {driver}")
        if len(bad) > SHOWN:
            print(f"      and {plural(len(bad) - SHOWN, 'more bit')}")
    return failed


# Clock-domain crossings

def run_matcher(crossing_list, clocks, names, direct_patterns, timeout):
    """Evaluate the crossing list and the direct patterns in tclsh and return its parsed answer."""
    tclsh = tool("tclsh")
    for pattern in direct_patterns:
        if not pattern or re.search(r"\s", pattern):
            raise CheckError(f"direct pattern '{pattern}' is empty or holds white space")
    with tempfile.TemporaryDirectory(prefix="netlist_check_") as folder:
        folder = Path(folder)
        files = {"matcher": MATCHER, "clocks": "\n".join(clocks), "names": "\n".join(names),
                 "direct": "\n".join(direct_patterns)}
        for key, text in files.items():
            (folder / key).write_text(text + ("\n" if text else ""))
        command = [tclsh, str(folder / "matcher"), str(crossing_list or ""), str(folder / "clocks"),
                   str(folder / "names"), str(folder / "direct")]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise CheckError(f"tclsh did not match the patterns in {timeout} s") from None
    if result.returncode != 0:
        raise CheckError(f"tclsh could not evaluate {crossing_list}: {result.stderr.strip()}")
    entries = {}
    direct = {}
    ended = False
    for line in result.stdout.splitlines():
        words = line.split(" ")
        try:
            if words[0] == "entry":
                entries[int(words[1])] = {"launch": words[2], "capture": words[3], "launches": [], "captures": [],
                                          "patterns": {}}
            elif words[0] in ("launch", "capture"):
                key = "launches" if words[0] == "launch" else "captures"
                entries[int(words[1])][key] = [clocks[int(word)] for word in words[2:] if word]
            elif words[0] == "pattern":
                entries[int(words[1])]["patterns"][int(words[2])] = [words[3], []]
            elif words[0] == "match":
                entries[int(words[1])]["patterns"][int(words[2])][1] = [int(word) for word in words[3:] if word]
            elif words[0] == "direct":
                direct[int(words[1])] = [int(word) for word in words[2:] if word]
            elif words[0] == "end" and len(words) == 1:
                ended = True
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise CheckError(f"cannot parse the answer of tclsh: '{line}'") from None
    if not ended or len(direct) != len(direct_patterns):
        raise CheckError("tclsh stopped before it matched every pattern")
    return [entries[index] for index in sorted(entries)], [direct[index] for index in range(len(direct_patterns))]


def find_crossings(netlist):
    """Return {(launch, capture): {start flop: (capture flop, pin)}} over every flop's inputs but its clock."""
    crossings = {}
    for capture in netlist.flops:
        for pin, bit in capture.inputs.items():
            for start in netlist.starts(bit):
                launch = netlist.flop_of.get(start)
                if launch is None or launch.clock_name == capture.clock_name:
                    continue
                found = crossings.setdefault((launch.clock_name, capture.clock_name), {})
                found.setdefault(launch, (capture, pin))
    return crossings


def check_crossings(netlist, crossings, entries, listing):
    """Report every crossing start as listed or UNLISTED and every stale pattern, and return the failures."""
    report(f"crossings of {netlist.top} against {listing}")
    if not crossings:
        raise CheckError(f"{netlist.top} has no path from one clock to another, so the crossing check saw nothing")
    owner = []
    for flop in netlist.flops:
        owner.extend([flop] * len(flop.names))
    total = unlisted = stale = 0
    matched = set()

    # Mark each start of a pair, one line a wire
    for pair in sorted(crossings, key=lambda pair: (natural(pair[0]), natural(pair[1]))):
        launch, capture = pair
        patterns = [(number, index) for number, entry in enumerate(entries)
                    if launch in entry["launches"] and capture in entry["captures"]
                    for index in entry["patterns"]]
        listed_by = {}
        for number, index in patterns:
            for name in entries[number]["patterns"][index][1]:
                listed_by.setdefault(owner[name], []).append((number, index))
        groups = {}
        for flop, (target, pin) in crossings[pair].items():
            listed = flop in listed_by
            total += 1
            unlisted += not listed
            matched.update((number, index, pair) for number, index in listed_by.get(flop, []))
            name, index = split_name(flop.name)
            group = groups.setdefault((not listed, name), {"indices": [], "merged": set(),
                                                           "example": (flop, target, pin)})
            group["indices"].append(index)
            group["merged"].update(split_name(other)[0] for other in flop.names[1:])
        for (is_unlisted, name), group in sorted(groups.items(),
                                                 key=lambda item: (not item[0][0], natural(item[0][1]))):
            flop, target, pin = group["example"]
            indices = [index for index in group["indices"] if index is not None]
            bits = "" if not indices else f" bit{'s' if len(indices) > 1 else ''} {spans(indices)}"
            others = sorted(group["merged"], key=natural)
            merged = f", merged with {', '.join(others[:3])}{', ...' if len(others) > 3 else ''}" if others else ""
            if is_unlisted:
                print(f"UNLISTED {launch} -> {capture} {name}{bits}{merged}  (into {target.label()} pin {pin})")
            else:
                print(f"listed   {launch} -> {capture} {name}{bits}{merged}")

    # Find the stale patterns
    # A pattern is stale when it names no start of the pairs its entry covers, even when it
    # names flip-flops, since it then lists a crossing that the design no longer makes.
    for number, entry in enumerate(entries):
        pairs = [(launch, capture) for launch in entry["launches"] for capture in entry["captures"]
                 if launch != capture]
        for index, (pattern, names) in sorted(entry["patterns"].items()):
            if any((number, index, pair) in matched for pair in pairs):
                continue
            stale += 1
            flops = {owner[name] for name in names}
            clocks = sorted({flop.clock_name for flop in flops}, key=natural)
            if not flops:
                why = "names no flip-flop"
            else:
                why = (f"names {plural(len(flops), 'flip-flop bit')} on {', '.join(clocks)}, none of which "
                       f"starts a path from {entry['launch']} to {entry['capture']}")
            print(f"STALE    {entry['launch']} -> {entry['capture']} {pattern}  ({why})")
    print(f"crossings: {plural(total, 'start')}, {unlisted} unlisted, {plural(stale, 'stale pattern')}")
    return unlisted + stale


def split_name(name):
    """Split a bit name into its wire and index, such as u_align.slip[3] into u_align.slip and 3."""
    found = re.match(r"^(.*)\[(\d+)\]$", name)
    if found:
        return found.group(1), int(found.group(2))
    return name, None


def check_direct(netlist, requests, matches):
    """Require that the named flops reach every capture flop of the other clock on D with no cell between."""
    failed = 0
    clocks = {flop.clock_name for flop in netlist.flops}
    position = 0
    for launch, capture, patterns in requests:
        report(f"settings from {launch} into {capture} register to register: {' '.join(patterns)}")
        for clock in (launch, capture):
            if clock not in clocks:
                raise CheckError(f"no flip-flop of {netlist.top} runs on clock {clock}, only on "
                                 f"{', '.join(sorted(clocks, key=natural))}")
        owner = []
        for flop in netlist.flops:
            owner.extend([flop] * len(flop.names))
        for pattern in patterns:
            starts = {owner[name] for name in matches[position]}
            position += 1
            starts = sorted((flop for flop in starts if flop.clock_name == launch), key=lambda flop: natural(flop.name))
            if not starts:
                print(f"  FAIL {pattern}: names no flip-flop of {launch}")
                failed += 1
                continue
            # Collect every capture input that the start flops reach
            reached = direct = 0
            bad = []
            targets = sorted((flop for flop in netlist.flops if flop.clock_name == capture),
                             key=lambda flop: natural(flop.name))
            for target in targets:
                for pin, bit in sorted(target.inputs.items()):
                    found = netlist.starts(bit)
                    for flop in starts:
                        if flop.q not in found:
                            continue
                        reached += 1
                        if pin == "D" and bit == flop.q:
                            direct += 1
                        else:
                            bad.append((flop, target, pin, netlist.describe(bit)))
            if not reached:
                print(f"  FAIL {pattern}: {plural(len(starts), 'flip-flop bit')} of {launch}, none reaching {capture}")
                failed += 1
            elif bad:
                print(f"  FAIL {pattern}: {plural(reached, 'capture input')} from {plural(len(starts), 'bit')}, "
                      f"{len(bad)} through logic")
                for flop, target, pin, driver in bad[:SHOWN]:
                    print(f"      {flop.label()} -> {target.label()} pin {pin}, driven by {driver}")
                if len(bad) > SHOWN:
                    print(f"      and {len(bad) - SHOWN} more")
                failed += 1
            else:
                print(f"  pass {pattern}: {plural(reached, 'capture input')} from {plural(len(starts), 'bit')}, "
                      f"every one on D directly")
    return failed


# Command

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Synthesise the receive logic with Yosys and check its registered outputs and its "
                    "clock-domain crossings in the flat netlist.")
    parser.add_argument("--rtl", default="rtl", help="folder whose .sv files are read (default rtl)")
    parser.add_argument("--top", default="purlin_rx", help="top module (default purlin_rx)")
    parser.add_argument("--netlist", help="check this JSON netlist instead of synthesising")
    parser.add_argument("--write-netlist", help="keep the synthesised JSON netlist here")
    parser.add_argument("--registered", nargs="+", metavar="PORT", default=[],
                        help="output ports whose every bit must come straight from a flip-flop's Q")
    parser.add_argument("--crossings", metavar="TCL",
                        help="Tcl file that sets crossing_list, such as flow/purlin_rx/crossings.tcl")
    parser.add_argument("--direct", nargs="+", action="append", default=[], metavar="ARG",
                        help="LAUNCH CAPTURE PATTERN ...: the flops of LAUNCH that match must reach every flop "
                             "of CAPTURE on D with no cell between; may be given more than once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds for each tool (default {TIMEOUT})")
    arguments = parser.parse_args(argv)
    for request in arguments.direct:
        if len(request) < 3:
            parser.error("--direct needs LAUNCH CAPTURE and at least one PATTERN")
    if not (arguments.registered or arguments.crossings or arguments.direct or arguments.write_netlist):
        parser.error("nothing to check: give --registered, --crossings or --direct")
    if arguments.netlist and arguments.write_netlist:
        parser.error("--write-netlist needs a synthesis, so it cannot go with --netlist")
    return arguments


def run(arguments):
    """Run the checks and return the count of failures."""
    if arguments.crossings and not Path(arguments.crossings).is_file():
        raise CheckError(f"no crossing list {arguments.crossings}")
    # Synthesise or read the netlist
    with tempfile.TemporaryDirectory(prefix="netlist_check_") as folder:
        if arguments.netlist:
            path = Path(arguments.netlist)
        else:
            path = Path(folder) / f"{arguments.top}.json"
            synthesise(arguments.rtl, arguments.top, path, arguments.timeout)
            if arguments.write_netlist:
                kept = Path(arguments.write_netlist)
                try:
                    kept.parent.mkdir(parents=True, exist_ok=True)
                    shutil.copyfile(path, kept)
                    shutil.copyfile(path.with_suffix(".yosys.log"), kept.with_suffix(".yosys.log"))
                except OSError as error:
                    raise CheckError(f"cannot write {kept}: {error.strerror}") from None
                report(f"wrote {kept} and its Yosys log")
        report(f"read {path if arguments.netlist else 'the netlist'}")
        netlist = Netlist(path, arguments.top)
    clocks = sorted({flop.clock_name for flop in netlist.flops}, key=natural)
    report(f"{plural(len(netlist.cells), 'cell')}, {plural(len(netlist.flops), 'flip-flop bit')} on "
           f"{plural(len(clocks), 'clock')} ({', '.join(clocks[:6])}{', ...' if len(clocks) > 6 else ''})")
    failed = 0
    if arguments.registered:
        failed += check_registered(netlist, arguments.registered)

    # Match names in tclsh, then trace
    if arguments.crossings or arguments.direct:
        names = [name for flop in netlist.flops for name in flop.names]
        patterns = [pattern for request in arguments.direct for pattern in request[2:]]
        report(f"match patterns against {len(names)} flip-flop names in tclsh")
        entries, matches = run_matcher(arguments.crossings, clocks, names, patterns, arguments.timeout)
        report("trace every flip-flop input back to the flip-flops and ports that start its paths")
        crossings = find_crossings(netlist)
        if arguments.crossings:
            failed += check_crossings(netlist, crossings, entries, arguments.crossings)
        if arguments.direct:
            requests = [(request[0], request[1], request[2:]) for request in arguments.direct]
            failed += check_direct(netlist, requests, matches)
    return failed


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        failed = run(arguments)
    except CheckError as error:
        print(f"netlist_check: error: {error}", file=sys.stderr, flush=True)
        return 2
    if not (arguments.registered or arguments.crossings or arguments.direct):
        report("no check requested")
        return 0
    report("PASS" if not failed else f"FAIL, {plural(failed, 'failed check')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
