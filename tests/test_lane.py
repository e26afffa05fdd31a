"""Lane bench deck and inputs"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402

SETTINGS = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "folder": Path("."),
            "corner": "tt", "vdd": 1.8, "vddq_tx": 0.5, "vddq_rx": 0.5}


def instance(text, name):
    """Return the words of one instance with its continuation lines joined."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


@pytest.mark.parametrize("code", [0, 5, 127])
def test_deck_ties_the_deskew_enables_to_the_code(code):
    text = lane.deck(SETTINGS, measure.prbs7(48), code, 0.125, 20e-9, ["v(rx_pad)"], "out.txt")
    words = instance(text, "xrx")
    enables = words[1 + words.index("fclk"): words.index("rst")]
    print(f"lane deck: code {code} ties {enables.count('rx_vdd')} enables high")
    assert len(enables) == 127
    assert enables.count("rx_vdd") == code and enables[:code] == ["rx_vdd"] * code


def test_deck_sets_trim_code_64_and_mission_mode():
    text = lane.deck(SETTINGS, measure.prbs7(48), 64, 0.125, 20e-9, ["v(rx_pad)"], "out.txt")
    words = instance(text, "xrx")
    assert words[6:9] == ["0", "0", "0"], "cal, swap and refsel must be low"
    assert words[9:16] == ["rx_vdd", "0", "0", "0", "0", "0", "0"], "trim6 high and the rest low is code 64"
    assert ".ic v(vmid)=0.125" in text


def test_deck_has_no_behavioural_element():
    text = lane.deck(SETTINGS, measure.prbs7(48), 64, 0.125, 20e-9, ["v(rx_pad)"], "out.txt")
    body = text[:text.index(".control")]
    kinds = {line.split()[0][0].lower() for line in body.splitlines()[1:]
             if line and not line.startswith(("*", ".", "+"))}
    print(f"lane deck: element kinds {sorted(kinds)}")
    assert kinds <= {"v", "r", "c", "x"}


def test_data_source_changes_mid_word():
    bits = np.array([1, 0, 1])
    text = lane.data_source("d0", bits, 1.8)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = values[0::2], values[1::2]
    print(f"lane data source: {list(zip(times, levels))}")

    # The first word holds until 2 ns, the next until 6 ns, each change 40 ps long
    assert levels[0] == 1.8
    assert times[1:5] == pytest.approx([2e-9, 2.04e-9, 6e-9, 6.04e-9])
    assert levels[1:5] == [1.8, 0.0, 0.0, 1.8]


def test_fold_keeps_the_nearest_side():
    assert lane.fold(0.3e-9, 0.5e-9) == pytest.approx(-0.2e-9)
    assert lane.fold(-0.3e-9, 0.5e-9) == pytest.approx(0.2e-9)
    assert lane.fold(0.1e-9, 0.5e-9) == pytest.approx(0.1e-9)


def test_bench_refuses_to_run_without_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    print(f"lane bench without signoff: {result.stderr.strip()}")
    assert result.returncode == 1 and "missing SIGNOFF_HEADER" in result.stderr


def run_bench(folder, header):
    """Run the lane bench with signoff's variables pointing at a header and an empty cell netlist."""
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8",
                       SIGNOFF_VDDQ_TX="0.5", SIGNOFF_VDDQ_RX="0.5")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], cwd=folder,
                          env=environment, capture_output=True, text=True)


def test_bench_refuses_a_missing_header(tmp_path):
    result = run_bench(tmp_path, tmp_path / "none.spice")
    print(f"lane bench with a missing header: {result.stderr.strip()}")
    assert result.returncode == 1 and "SIGNOFF_HEADER names no file" in result.stderr


def test_bench_reports_a_failed_simulation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n.param vdd=1.8 vddq_tx=0.5 vddq_rx=0.5\n")
    result = run_bench(tmp_path, header)
    print(f"lane bench with no cells: {result.stderr.strip()}")
    assert result.returncode == 1 and "ngspice failed in the deskew step run" in result.stderr
    assert "errors =" not in result.stdout
