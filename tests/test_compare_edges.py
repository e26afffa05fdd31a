"""Edge comparison of two runs"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import compare_edges  # noqa: E402
from compare_edges import CompareError  # noqa: E402

SCRIPT = [sys.executable, str(ROOT / "tools" / "compare_edges.py")]


def clock(shift=0.0, points=4001, stop=4e-9):
    """Return a 1 GHz clock with 50 ps edges, moved later by shift."""
    time = np.linspace(0, stop, points)
    phase = np.mod(time - shift - 0.2e-9, 1e-9)
    level = np.clip(phase / 50e-12, 0, 1) * (phase < 0.5e-9) + np.clip(1 - (phase - 0.5e-9) / 50e-12, 0, 1) * (
        phase >= 0.5e-9)
    return {"time": time, "v(clock)": 1.8 * level, "v(level)": 0.1 + 0.002 * np.sin(2e9 * time) + shift * 1e9}


def write(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


def test_a_known_shift_is_found_in_both_orders(tmp_path):
    early, late = clock(), clock(3e-12)
    count, worst = compare_edges.edge_shift(early, late, "v(clock)", 0.9, 1e-9)
    assert count == 6 and worst == pytest.approx(3e-12, abs=0.05e-12)
    _, back = compare_edges.edge_shift(late, early, "v(clock)", 0.9, 1e-9)
    assert back == pytest.approx(3e-12, abs=0.05e-12)


def test_the_worst_of_unequal_shifts_is_kept(tmp_path):
    reference = clock()
    run = clock()
    bent = clock(6e-12)
    run["v(clock)"] = np.where(reference["time"] > 2.6e-9, bent["v(clock)"], run["v(clock)"])
    _, worst = compare_edges.edge_shift(reference, run, "v(clock)", 0.9, 0.5e-9)
    assert worst == pytest.approx(6e-12, abs=0.05e-12)


def test_a_missing_edge_fails():
    reference, run = clock(), clock()
    run["v(clock)"] = np.where(run["time"] > 3e-9, 0.0, run["v(clock)"])
    with pytest.raises(CompareError, match="edges"):
        compare_edges.edge_shift(reference, run, "v(clock)", 0.9, 0.0)


def test_level_difference_of_a_known_offset():
    rms, peak = compare_edges.level_difference(clock(), clock(1e-12), "v(level)", 0.0)
    assert rms == pytest.approx(1e-3, rel=1e-6) and peak == pytest.approx(1e-3, rel=1e-6)


def test_command_line_reports_both(tmp_path):
    first, second = write(tmp_path / "a.txt", clock()), write(tmp_path / "b.txt", clock(2e-12))
    result = subprocess.run(SCRIPT + [str(first), str(second), "--edges", "v(clock)=0.9", "--levels", "v(level)",
                                      "--start", "1e-9"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "v(clock): 6 edges, worst shift 2.00 ps" in result.stdout
    assert "v(level): 2.000 mV rms" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "garbled", "time"])
def test_bad_input_fails(tmp_path, damage):
    good = write(tmp_path / "a.txt", clock())
    bad = tmp_path / "b.txt"
    if damage == "garbled":
        write(bad, clock())
        bad.write_text(bad.read_text().replace("\n1", "\nlots", 1))
    elif damage == "time":
        wave = clock()
        wave["time"] = wave["time"][::-1].copy()
        write(bad, wave)
    result = subprocess.run(SCRIPT + [str(good), str(bad), "--edges", "v(clock)=0.9"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "compare_edges:" in result.stderr
