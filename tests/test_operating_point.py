"""Operating point for KLU runs"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import operating_point  # noqa: E402
from operating_point import OperatingPointError  # noqa: E402

DIVIDER = """divider
v1 top 0 1.2
r1 top middle 1k
r2 middle 0 3k
x1 middle 0 half
.subckt half in vss
r1 in inner 1k
r2 inner vss 1k
.ends half
.save v(middle)
.option klu
.option method=gear
.control
tran 1p 10p
wrdata out.txt v(middle)
quit
.endc
.end
"""


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_op_deck_drops_the_solver_and_saves():
    text = operating_point.op_deck(DIVIDER)
    assert ".option klu" not in text and ".save" not in text
    assert "tran" not in text and "wrdata" not in text
    assert text.count(".control") == 1 and "\nop\n" in text and ".option sparse" in text


def test_operating_point_of_a_known_divider(tmp_path):
    run(tmp_path, operating_point.op_deck(DIVIDER))
    voltages = operating_point.read_operating_point(tmp_path / operating_point.RAW)

    # Check the divider against its hand solution, subcircuit nodes included
    lower = 1 / (1 / 3e3 + 1 / 2e3)
    middle = 1.2 * lower / (1e3 + lower)
    assert voltages["top"] == pytest.approx(1.2)
    assert voltages["middle"] == pytest.approx(middle, rel=1e-6)
    assert voltages["x1.inner"] == pytest.approx(middle / 2, rel=1e-6)
    assert not any("#" in node for node in voltages)


def test_klu_deck_sets_every_free_node_before_the_control_block():
    text = operating_point.klu_deck(DIVIDER, {"top": 1.2, "middle": 0.4, "x1.inner": 0.2})
    head, control = text.split(".control", 1)
    assert head.count(".option klu") == 1
    assert ".nodeset v(middle)=0.4" in head and ".nodeset v(x1.inner)=0.2" in head
    assert "v(top)" not in head
    assert "tran 1p 10p" in control


def test_source_nodes_are_those_held_against_ground():
    deck = "title\nv1 a 0 1\nvb 0 b 2\nv_float c d 1\nr1 a b 1k\n.control\nop\n.endc\n.end\n"
    assert operating_point.source_nodes(deck) == {"a", "b"}


def test_klu_run_from_the_operating_point_runs(tmp_path):
    def simulate(name, text):
        run(tmp_path / name, text)

    _, count = operating_point.run_from_operating_point(DIVIDER, simulate, tmp_path)
    assert count == 3
    assert (tmp_path / "klu" / "out.txt").is_file()


def test_a_deck_without_one_control_block_fails():
    with pytest.raises(OperatingPointError, match="0 .control"):
        operating_point.op_deck("title\nr1 a 0 1\n.end\n")
    with pytest.raises(OperatingPointError, match="2 .control"):
        operating_point.klu_deck(DIVIDER + DIVIDER, {"a": 1.0})


def test_a_missing_operating_point_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="cannot read"):
        operating_point.read_operating_point(tmp_path / "nothing.raw")


@pytest.mark.parametrize("damage", ["values", "points", "number"])
def test_a_garbled_operating_point_fails(tmp_path, damage):
    run(tmp_path, operating_point.op_deck(DIVIDER))
    path = tmp_path / operating_point.RAW
    text = path.read_text()
    if damage == "values":
        text = text[: text.index("Values:") + len("Values:")] + "\n 0\t1.2\n"
    elif damage == "points":
        text = text.replace("No. Points: 1", "No. Points: 2")
    else:
        lines = text.splitlines()
        index = lines.index("Values:") + 1
        lines[index] = lines[index].rsplit(None, 1)[0] + "\tlots"
        text = "\n".join(lines) + "\n"
    path.write_text(text)
    with pytest.raises(OperatingPointError):
        operating_point.read_operating_point(path)
