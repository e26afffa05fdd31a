"""Leaf block netlist rules"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["ser_flop", "ser_mux2", "mux2_hr", "sst_driver", "pad_esd", "term50", "vref_ladder", "vmid_filter",
          "rx_input", "preamp", "slicer", "clk_rx", "div4", "deskew_line", "deser4"]
TOP_LEVELS = ["serialiser", "lane_tx", "lane_rx", "clock_rx"]
KIT_DEVICE = re.compile(r"\bsky130_fd_pr__\w+")


def statements(path):
    """Return each netlist statement with its continuation lines joined and its comment split off."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    result = []
    for text in joined:
        body, _, comment = text.partition(" $ ")
        result.append((body.split(), comment.strip()))
    return result


def elements(path):
    return [(words, comment) for words, comment in statements(path) if not words[0].startswith(".")]


def check_leaf(path):
    """Return the rule breaks of one leaf block netlist."""
    problems = []
    subcircuits = [words for words, _ in statements(path) if words[0].lower() == ".subckt"]
    if len(subcircuits) != 1:
        problems.append(f"{path.name}: holds {len(subcircuits)} subcircuits, not one")
    for words, comment in elements(path):
        name = words[0]
        device = KIT_DEVICE.search(" ".join(words))
        if not name.lower().startswith("x") or not device:
            problems.append(f"{path.name}: {name} is not a kit device")
            continue
        if "fet" in device.group(0):
            missing = [key for key in ("ad", "as", "pd", "ps") if not any(w.startswith(key + "=") for w in words)]
            if missing:
                problems.append(f"{path.name}: {name} has no {', '.join(missing)}")
        if not comment:
            problems.append(f"{path.name}: {name} gives no reason for its size")
    return problems


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_is_kit_devices_only(leaf):
    print(f"blocks: checking spice/{leaf}.spice")
    assert check_leaf(ROOT / "spice" / f"{leaf}.spice") == []


@pytest.mark.parametrize("level", TOP_LEVELS)
def test_levels_above_only_instantiate_leaves(level):
    print(f"blocks: checking spice/top/{level}.spice")
    known = set(LEAVES) | {"serialiser"}
    for words, _ in elements(ROOT / "spice" / "top" / f"{level}.spice"):
        kind = words[0][0].lower()
        if kind == "x":
            assert words[-1] in known, f"{words[0]} instantiates {words[-1]}"
        else:
            assert kind == "c" and words[-1].startswith("{c_"), f"{words[0]} is neither a leaf nor a wire load"


def test_checker_catches_broken_leaves(tmp_path):
    case = tmp_path / "broken.spice"
    case.write_text(
        "* broken\n"
        ".subckt broken a y vdd vss\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ minimum\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        "bideal y vss v=v(a)\n"
        "c1 y vss 10f $ load\n"
        ".ends\n")
    problems = check_leaf(case)
    print(f"blocks: planted breaks found: {problems}")
    assert any("xn has no ad, as, pd, ps" in item for item in problems)
    assert any("xp gives no reason" in item for item in problems)
    assert any("bideal is not a kit device" in item for item in problems)
    assert any("c1 is not a kit device" in item for item in problems)


def test_checker_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_leaf(tmp_path / "nothing.spice")
