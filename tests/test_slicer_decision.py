"""Slicer decision deck against stand-in slicers with known decision times"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer_decision.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# Levels that follow the held run's inputs on the edges at 6 to 12 ns
HELD_RIGHT = (0, 0, 0, 1, 1, 1, 1)


def stand_in(delays_ps, held=HELD_RIGHT):
    """A slicer whose q follows the deck's alternating inputs a known time after each clock edge at 2 to
    5 ns, and then takes the held levels 120 ps after each edge at 6 to 12 ns."""
    if delays_ps is None:
        points = "0 0 14n 0"
    else:
        level, points = 0.0, ["0 0"]
        for edge, delay in zip((2, 3, 4, 5), delays_ps):
            crossing = edge * 1e-9 + 20e-12 + delay * 1e-12
            points.append(f"{crossing - 5e-12:.4e} {level}")
            level = 1.8 - level
            points.append(f"{crossing + 5e-12:.4e} {level}")
        for edge, bit in zip(range(6, 13), held):
            crossing = edge * 1e-9 + 140e-12
            points.append(f"{crossing - 5e-12:.4e} {level}")
            level = 1.8 * bit
            points.append(f"{crossing + 5e-12:.4e} {level}")
        points = " ".join(points)
    return (".subckt slicer inp inn clk q qb vdd vss\n"
            f"vq q_source vss pwl({points})\n"
            "rq q_source q 1\n"
            "rqb qb vss 1k\n"
            "rin inp inn 1meg\n"
            "rclk clk vss 1meg\n"
            ".ends slicer\n")


def run(tmp_path, delays_ps, held=HELD_RIGHT):
    text = DECK.read_text().replace(".include spice/slicer.spice", ".param vdd=1.8\n" + stand_in(delays_ps, held))
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    print(f"slicer_decision test: ngspice exit {result.returncode}")
    figures = dict(re.findall(r"^(decision_ps|wrong_decisions|held_wrong_decisions) = (\S+)", result.stdout, re.M))
    print(f"slicer_decision test: {figures}")
    return {name: float(value) for name, value in figures.items()}


def test_equal_decisions_give_their_time(tmp_path):
    figures = run(tmp_path, (120, 120, 120, 120))
    assert figures["wrong_decisions"] == 0
    assert figures["decision_ps"] == pytest.approx(120, abs=3)
    assert figures["held_wrong_decisions"] == 0


@pytest.mark.parametrize("delays_ps", [(240, 120, 120, 120), (120, 120, 120, 240)])
def test_the_slowest_decision_is_reported_in_either_order(tmp_path, delays_ps):
    figures = run(tmp_path, delays_ps)
    assert figures["wrong_decisions"] == 0
    assert figures["decision_ps"] == pytest.approx(240, abs=3)


def test_a_stuck_output_gives_no_decision_time(tmp_path):
    figures = run(tmp_path, None)
    assert "decision_ps" not in figures
    assert figures["wrong_decisions"] == 4


def test_a_slicer_that_alternates_through_the_held_run_is_caught(tmp_path):
    figures = run(tmp_path, (120, 120, 120, 120), held=(1, 0, 1, 0, 1, 0, 1))
    assert figures["wrong_decisions"] == 0
    assert figures["decision_ps"] == pytest.approx(120, abs=3)
    assert figures["held_wrong_decisions"] == 4


def test_a_slicer_that_keeps_its_last_decision_is_caught(tmp_path):
    figures = run(tmp_path, (120, 120, 120, 120), held=(0, 0, 0, 0, 0, 0, 0))
    assert figures["held_wrong_decisions"] == 4


def test_held_decisions_of_the_wrong_sign_are_all_counted(tmp_path):
    figures = run(tmp_path, (120, 120, 120, 120), held=(1, 1, 1, 0, 0, 0, 0))
    assert figures["held_wrong_decisions"] == 7
