"""Return-loss measurement"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rl.sp"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TWO_PI = 2 * math.pi


def return_loss(impedance):
    """Return -20 log10 |(Z - 50)/(Z + 50)| in dB."""
    return -20 * math.log10(abs((impedance - 50) / (impedance + 50)))


def measurement():
    """Return the control block of the return-loss deck, the code under test."""
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run_case(name, tmp_path):
    """Run one case circuit under the deck's measurement and return the result and its figures."""
    print(f"rl: running tests/cases/{name}.sp with the measurement of benches/rl.sp")
    deck = tmp_path / f"rl_case_{name}.sp"
    deck.write_text((CASES / f"{name}.sp").read_text() + "\n" + measurement() + "\n.end\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "run_deck.py"), str(deck), "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_known_answers():
    assert return_loss(75) == pytest.approx(13.98, abs=0.005)
    assert return_loss(25) == pytest.approx(9.54, abs=0.005)
    assert return_loss(50 / (1 + 1j * TWO_PI * 1e9 * 50 * 1e-12)) == pytest.approx(16.18, abs=0.005)


def test_high_state_better(tmp_path):
    result, figures = run_case("rl_known", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tx_high_db"] == pytest.approx(return_loss(75), abs=0.01)
    assert figures["tx_low_db"] == pytest.approx(return_loss(25), abs=0.01)
    assert figures["tx_db"] == pytest.approx(9.54, abs=0.01)
    assert figures["tx_db"] == figures["tx_low_db"]
    shunt = 50 / (1 + 1j * TWO_PI * 1e9 * 50 * 1e-12)
    assert figures["rx_db"] == pytest.approx(return_loss(shunt), abs=0.01)
    assert figures["rx_at_mhz"] == pytest.approx(1000)


def test_low_state_better(tmp_path):
    result, figures = run_case("rl_swapped", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tx_high_db"] == pytest.approx(9.54, abs=0.01)
    assert figures["tx_low_db"] == pytest.approx(13.98, abs=0.01)
    assert figures["tx_db"] == figures["tx_high_db"]
    series = 50 + 1 / (1j * TWO_PI * 10e6 * 1e-9)
    assert figures["rx_db"] == pytest.approx(return_loss(series), abs=0.01)
    assert figures["rx_at_mhz"] == pytest.approx(10)


def test_missing_pad_fails(tmp_path):
    result, figures = run_case("rl_missing_pad", tmp_path)
    assert result.returncode != 0
    assert "rl: FAIL a return loss is missing or not a number" in result.stdout
    assert "rx_db" not in figures and "tx_db" not in figures


def test_deck_prints_every_figure():
    names = set(re.findall(r'^echo "(\w+) = \$&\w+"$', DECK.read_text(), re.MULTILINE))
    assert names == {"tx_db", "rx_db", "tx_high_db", "tx_low_db", "tx_high_at_mhz", "tx_low_at_mhz", "tx_at_mhz",
                     "rx_at_mhz"}
