"""Operating point for KLU runs"""

import math
import re
from pathlib import Path

# KLU factors and solves the kit's large matrices about seven times faster than the default solver,
# but from its own operating point it can leave a latch in the other state. Each KLU run therefore
# starts from the operating point that the default solver finds for the same deck just before it.
SOLVER_LINE = re.compile(r"^[ \t]*\.option[s]?[ \t]+(klu|sparse)[ \t]*$", re.M | re.I)
SAVE_LINE = re.compile(r"^[ \t]*\.save[ \t].*$", re.M | re.I)
CONTROL = re.compile(r"^[ \t]*\.control[ \t]*$", re.M | re.I)
RAW = "operating_point.raw"


class OperatingPointError(Exception):
    pass


def control_start(text):
    """Return where the deck's control block begins, refusing a deck without exactly one."""
    found = list(CONTROL.finditer(text))
    if len(found) != 1:
        raise OperatingPointError(f"the deck holds {len(found)} .control blocks, expected one")
    return found[0].start()


def op_deck(text):
    """Return the deck as an operating point run with the default solver that writes every node."""
    text = SOLVER_LINE.sub("", text)
    text = SAVE_LINE.sub("", text)
    start = control_start(text)
    control = [".option sparse", ".control", "set filetype=ascii", "op", f"write {RAW}", "quit", ".endc", ".end"]
    return text[:start] + "\n".join(control) + "\n"


def read_operating_point(path):
    """Return the node voltages of an ASCII raw file from an operating point, skipping device nodes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise OperatingPointError(f"cannot read the operating point {path} ({error})") from None
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise OperatingPointError(f"{path} is not an ASCII raw file") from None
    if points != 1 or count < 1:
        raise OperatingPointError(f"{path} holds {points} points and {count} variables, expected one point")
    variables = [line.split() for line in lines[names_at:names_at + count]]
    words = " ".join(lines[values_at:]).split()
    if len(variables) != count or any(len(row) < 3 for row in variables) or len(words) != count + 1:
        raise OperatingPointError(f"{path} holds a garbled variable list or value block")
    voltages = {}
    for (_, name, kind), word in zip(variables, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise OperatingPointError(f"{path}: {name} holds {word!r}, not a number") from None
        if not math.isfinite(value):
            raise OperatingPointError(f"{path}: {name} is not finite")
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        voltages[node] = value
    if not voltages:
        raise OperatingPointError(f"{path} holds no node voltage")
    return voltages


def source_nodes(text):
    """Return the top-level nodes that a voltage source holds against ground."""
    nodes = set()
    head = text[:control_start(text)]
    for line in re.findall(r"^[ \t]*v\S*[ \t]+(\S+)[ \t]+(\S+)", head, re.M | re.I):
        plus, minus = (node.lower() for node in line)
        if minus in ("0", "gnd"):
            nodes.add(plus)
        elif plus in ("0", "gnd"):
            nodes.add(minus)
    return nodes


def klu_deck(text, voltages):
    """Return the deck with KLU chosen and every node set to the given operating point.

    Nodes that a voltage source holds against ground get no .nodeset, because KLU runs out of memory
    on a .nodeset at a source node that a controlled source also refers to."""
    text = SOLVER_LINE.sub("", text)
    start = control_start(text)
    held = source_nodes(text)
    lines = [".option klu"] + [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())
                               if node.lower() not in held]
    return text[:start] + "\n".join(lines) + "\n" + text[start:]


def run_from_operating_point(text, simulate, folder):
    """Solve the deck's operating point with the default solver, then run it with KLU from there.

    simulate(name, text) runs one deck in folder / name and raises on a failed run.
    """
    simulate("operating_point", op_deck(text))
    voltages = read_operating_point(Path(folder) / "operating_point" / RAW)
    return simulate("klu", klu_deck(text, voltages)), len(voltages)
