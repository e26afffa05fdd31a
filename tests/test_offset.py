"""Offset bench tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from characterise import CharacteriseError  # noqa: E402

MODEL = ROOT / "build" / "model" / "purlin_model"
HAND = ROOT / "tests" / "cases" / "tt_hand.txt"


def lane_offsets(path, offsets, step=3.0, gain=6.0, skip=None):
    lines = [f"vref_step_mv {step}", f"preamp_gain {gain}"]
    lines += [f"{code} {even:.3f} {odd:.3f}" for code, (even, odd) in enumerate(offsets) if code != skip]
    path.write_text("\n".join(lines) + "\n")
    return path


def falling(start, slope=0.97, split=(1.5, -2.0)):
    return [(start - slope * code + split[0], start - slope * code + split[1]) for code in range(128)]


def run_model(tmp_path, table):
    result = subprocess.run([str(MODEL), "--params", str(HAND), "--scenario", "offset", "--lane-offsets", str(table),
                             "--report", str(tmp_path / "report.txt")], capture_output=True, text=True)
    figures = {}
    if (tmp_path / "report.txt").is_file():
        for line in (tmp_path / "report.txt").read_text().splitlines():
            if line and not line.startswith("#"):
                name, value = line.split()
                figures[name] = float(value)
    return result, figures


# Tables

def test_null_gain_and_level_of_a_known_line():
    print("offset: a preamp line with gain 6 through zero at +4 mV")
    inputs = np.arange(-0.009, 0.0091, 0.003)
    difference = 6 * (inputs - 0.004)
    mean = 0.39 + 0 * inputs
    null, gain, level = offset.null_and_slope(inputs, difference, mean)
    assert null == pytest.approx(0.004, abs=1e-6)
    assert gain == pytest.approx(6.0, rel=1e-3)
    assert level == pytest.approx(0.39)


def test_falling_preamp_is_refused():
    inputs = np.arange(-0.009, 0.0091, 0.003)
    with pytest.raises(offset.OffsetError):
        offset.null_and_slope(inputs, -6 * inputs, 0.39 + 0 * inputs)


def test_slicer_offset_is_divided_by_the_gain_with_its_sign():
    print("offset: a +6 mV and a -3 mV slicer behind gain 6 add +1 and -0.5 mV at the input")
    table = offset.offset_table([(0.002, 6.0, 0.39)], [0.006, -0.003])
    assert table[0][0] == pytest.approx(0.003)
    assert table[0][1] == pytest.approx(0.0015)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert offset.worst([-7.0, 3.0]) == 7.0
    assert offset.worst([3.0, -7.0]) == 7.0
    assert offset.worst([2.0, 5.0]) == 5.0
    assert offset.worst([5.0, 2.0]) == 5.0
    with pytest.raises(offset.OffsetError):
        offset.worst([])


def test_other_temperature_is_the_farther_end():
    assert offset.other_temperature(27) == 125
    assert offset.other_temperature(125) == -40
    assert offset.other_temperature(-40) == 125


def test_sweep_pairs_follow_the_line_and_stay_in_range():
    windows = offset.sweep_windows((0.06, -0.06))
    low, high = windows[64]
    assert low < -0.0005 < high
    assert high - low == pytest.approx(offset.SWEEP_STEP)
    assert windows[0][1] <= offset.SWEEP_FULL + 1e-12 and windows[127][0] >= -offset.SWEEP_FULL - 1e-12


def test_pair_finds_a_null_between_and_beyond_its_points():
    print("offset: gain 6 through +1 mV, from points at 0 and 3 mV and at 3 and 6 mV")
    for inputs in ([0.0, 0.003], [0.003, 0.006]):
        inputs = np.array(inputs)
        null, gain, level = offset.null_from_pair(inputs, 6 * (inputs - 0.001), np.array([0.38, 0.40]))
        assert null == pytest.approx(0.001, abs=1e-9)
        assert gain == pytest.approx(6.0)
    null, _, level = offset.null_from_pair(np.array([0.0, 0.003]), 6 * (np.array([0.0, 0.003]) - 0.001),
                                           np.array([0.38, 0.41]))
    assert level == pytest.approx(0.39)


def test_pair_refuses_a_far_null_or_a_falling_preamp():
    inputs = np.array([0.0, 0.003])
    with pytest.raises(CharacteriseError):
        offset.null_from_pair(inputs, 6 * (inputs - 0.010), inputs * 0)
    with pytest.raises(CharacteriseError):
        offset.null_from_pair(inputs, -6 * (inputs - 0.001), inputs * 0)


# Bisection in ngspice

def bisection_case(tmp_path, flip_even, flip_odd, searches, steps):
    """Run the bench's bisection on ideal comparators that flip at known inputs."""
    lines = ["Bisection on known comparators", "v_even_in even_in 0 0", "v_odd_in odd_in 0 0",
             f"b_qe qe 0 v = 1.8*(v(even_in) > {flip_even})", f"b_qo qo 0 v = 1.8*(v(odd_in) > {flip_odd})",
             "r_qe qe 0 1k", "r_qo qo 0 1k", ".control", "set num_threads=1"]
    lines += offset.bisection_lines("case", searches, steps, 1.8)
    lines += ["quit", ".endc", ".end"]
    deck = tmp_path / "bisection.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout


def test_bisection_finds_two_known_flips_together(tmp_path):
    print("offset: comparators flipping at +12.3 mV and -4.1 mV")
    log = bisection_case(tmp_path, 0.0123, -0.0041,
                         {"qe": ("v_even_in", -0.06, 0.06), "qo": ("v_odd_in", -0.06, 0.06)}, 12)
    found = offset.flips(log, "case")
    assert found["qe"][0] == pytest.approx(0.0123, abs=0.05e-3)
    assert found["qo"][0] == pytest.approx(-0.0041, abs=0.05e-3)
    assert not found["qe"][1] and not found["qo"][1]


def test_bisection_flags_a_flip_outside_its_range(tmp_path):
    print("offset: a flip at +30 mV searched within +-10 mV, and one at -30 mV")
    log = bisection_case(tmp_path, 0.03, -0.03,
                         {"qe": ("v_even_in", -0.01, 0.01), "qo": ("v_odd_in", -0.01, 0.01)}, 8)
    found = offset.flips(log, "case")
    assert found["qe"][1] and found["qo"][1]
    assert found["qe"][0] > 0.0099 and found["qo"][0] < -0.0099


def test_bisection_of_the_even_slicer_alone_stops_before_the_odd_read(tmp_path):
    print("offset: the even comparator alone, flipping at -2.2 mV, in runs that end after its read")
    lines = offset.bisection_lines("case", {"qe": ("v_even_in", -0.01, 0.01)}, 10, 1.8)
    stops = [float(line.split()[2]) for line in lines if line.strip().startswith("tran ")]
    assert stops and all(offset.EVEN_READ < stop < offset.ODD_READ for stop in stops)
    both = offset.bisection_lines("case", {"qe": ("v_even_in", -0.01, 0.01), "qo": ("v_odd_in", -0.01, 0.01)}, 10, 1.8)
    assert all(float(line.split()[2]) > offset.ODD_READ for line in both if line.strip().startswith("tran "))
    log = bisection_case(tmp_path, -0.0022, 0.0, {"qe": ("v_even_in", -0.01, 0.01)}, 10)
    found = offset.flips(log, "case", ("qe",))
    assert found["qe"][0] == pytest.approx(-0.0022, abs=0.02e-3)
    assert not found["qe"][1]


def test_fallbacks_counts_each_gmin_stepping():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Note: Starting true gmin stepping\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 2\n")
    assert offset.fallbacks(log) == 3
    assert offset.fallbacks("No. of Data Rows : 2\n") == 0


def test_sweep_deck_skips_the_direct_attempt_only_when_asked():
    settings = {"corner": "tt", "vdd": 1.8}
    sweeps = {0: (-0.09, 0.09), 127: (-0.09, 0.09)}
    direct = offset.sweep_deck("header.spice", "cells.spice", settings, sweeps)
    skipped = offset.sweep_deck("header.spice", "cells.spice", settings, sweeps, direct=False)
    assert ".option klu\n" in direct and "noopiter" not in direct
    assert ".option klu noopiter\n" in skipped
    assert direct.count("\ndc v_diff") == skipped.count("\ndc v_diff") == 2


def test_flips_refuses_a_log_without_the_figure():
    with pytest.raises(CharacteriseError):
        offset.flips("case_qe = 0.001\ncase_qe_outside = 0\n", "case")
    with pytest.raises(CharacteriseError):
        offset.flips("case_qe = nonsense\ncase_qe_outside = 0\ncase_qo = 0\ncase_qo_outside = 0\n", "case")


# Bench entry

def test_bench_refuses_to_run_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_bench_refuses_a_missing_header(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "x"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "not a file" in result.stderr


# The logic's loop in the model

@pytest.fixture(scope="module")
def model():
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not built; run make rtl first")
    return MODEL


def test_loop_trims_a_reachable_lane_into_the_window(model, tmp_path):
    print("offset: a lane 20 mV high at code 64 trims to about code 84")
    result, figures = run_model(tmp_path, lane_offsets(tmp_path / "lane.txt", falling(82.0)))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0
    assert figures["offset_flagged"] == 0
    assert 80 <= figures["offset_code"] <= 88
    assert abs(figures["offset_even_mv"]) < 7 and abs(figures["offset_odd_mv"]) < 7


def test_loop_flags_a_lane_beyond_the_range(model, tmp_path):
    print("offset: a lane 90 mV high at code 64 is flagged")
    result, figures = run_model(tmp_path, lane_offsets(tmp_path / "lane.txt", falling(152.0)))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0
    assert figures["offset_flagged"] == 1


def test_table_of_the_wrong_sign_fails_the_scenario(model, tmp_path):
    print("offset: offsets that rise with the code send the loop the wrong way")
    rising = [(-even, -odd) for even, odd in falling(42.0)]
    result, figures = run_model(tmp_path, lane_offsets(tmp_path / "lane.txt", rising))
    assert result.returncode == 1, result.stderr
    assert figures["failures"] >= 1


@pytest.mark.parametrize("case", ["missing_code", "garbled", "no_gain"])
def test_model_refuses_a_bad_offset_table(model, tmp_path, case):
    path = tmp_path / "lane.txt"
    if case == "missing_code":
        lane_offsets(path, falling(82.0), skip=17)
    elif case == "garbled":
        lane_offsets(path, falling(82.0))
        path.write_text(path.read_text().replace("17 ", "17 x", 1))
    else:
        lane_offsets(path, falling(82.0))
        path.write_text("\n".join(line for line in path.read_text().splitlines() if "gain" not in line) + "\n")
    result, _ = run_model(tmp_path, path)
    assert result.returncode == 2
    assert "model: error" in result.stderr
