"""Block deck figures from text lines"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "block_figures.py"

CLK_RX = """sine input
duty cycle 49.8963 percent over a period of 999.932 ps
delay 399.368 ps on the rising pad edge and 398.189 ps on the falling one
supply current 273.712 uA
trapezoid input
duty cycle 52.5 percent over a period of 1000.1 ps
delay 356.712 ps on the rising pad edge and 353.381 ps on the falling one
supply current 272.436 uA
pad capacitance 9.224 fF
"""

RESOLVE_CASES = {
    0.35: "common mode 0.35 V slowest 5 mV decision 341.14 ps and slowest 50 mV decision 239.721 ps",
    0.25: "common mode 0.25 V slowest 5 mV decision 324.244 ps and slowest 50 mV decision 220.953 ps",
    0.55: "common mode 0.55 V slowest 5 mV decision 585.655 ps and slowest 50 mV decision 420.309 ps",
}

DIV4 = """div4_ck_to_q_ps rise 248.1 fall 251.9
div4_check {verdict}
div4_highest_clock_ghz 2.2
"""


def run(bench, text, tmp_path):
    """Run the reader on one deck output and return the exit code, the figures and the error text."""
    print(f"block_figures: reading a {bench} output")
    log = tmp_path / "run.log"
    log.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), bench, "--log", str(log)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stderr


def test_clock_receiver_figures(tmp_path):
    code, figures, _ = run("clk_rx", CLK_RX, tmp_path)
    assert code == 0
    assert figures["duty_pct"] == [49.8963, 52.5]
    assert figures["delay_rise_ps"] == [399.368, 356.712]
    assert figures["delay_fall_ps"] == [398.189, 353.381]
    assert figures["pad_capacitance_ff"] == [9.224]


@pytest.mark.parametrize("order", [[0.35, 0.25, 0.55], [0.55, 0.25, 0.35]])
def test_slicer_budget_case_in_either_order(tmp_path, order):
    text = "\n".join(RESOLVE_CASES[common_mode] for common_mode in order) + "\nwrong decisions 0\n"
    code, figures, _ = run("slicer_resolve", text, tmp_path)
    assert code == 0
    assert figures["resolve_5mv_ps"] == [341.14]
    assert sorted(figures["resolve_5mv_other_cm_ps"]) == [324.244, 585.655]
    assert figures["wrong_decisions"] == [0]


@pytest.mark.parametrize("verdict, failures", [("pass", 0), ("FAIL", 1)])
def test_check_line_becomes_a_count(tmp_path, verdict, failures):
    code, figures, _ = run("div4", DIV4.format(verdict=verdict), tmp_path)
    assert code == 0
    assert figures["check_failures"] == [failures]
    assert figures["ck_to_q_rise_ps"] == [248.1]
    assert figures["highest_clock_ghz"] == [2.2]


def test_missing_line_fails(tmp_path):
    code, figures, error = run("clk_rx", CLK_RX.replace("pad capacitance 9.224 fF\n", ""), tmp_path)
    assert code == 1
    assert figures == {}
    assert "pad capacitance N fF" in error


def test_garbled_number_fails(tmp_path):
    code, figures, error = run("clk_rx", CLK_RX.replace("52.5 percent", "nan percent"), tmp_path)
    assert code == 1
    assert figures == {}
    assert "expected at least 2" in error


def test_missing_output_and_unknown_bench_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "clk_rx", "--log", str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no deck output" in result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), "nosuch", "--log", str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "unknown bench" in result.stderr
