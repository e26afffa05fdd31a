"""Model, logic and drift bench plumbing"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402

SETTINGS = {"corner": "tt_hot_low", "temp": 125.0, "vdd": 1.71, "vddq_tx": 0.475, "vddq_rx": 0.475}


def test_report_reader_takes_names_and_values(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("# figures\ntraining_us 11.8\nlane0_deskew 34\n")
    figures = model_run.read_report(path)
    print(f"report: {figures}")
    assert figures == {"training_us": 11.8, "lane0_deskew": 34.0}


@pytest.mark.parametrize("text", ["training_us\n", "training_us eleven\n", "training_us 1 2\n"])
def test_report_reader_refuses_a_garbled_line(tmp_path, text):
    path = tmp_path / "report.txt"
    path.write_text(text)
    with pytest.raises(model_run.ModelError):
        model_run.read_report(path)


def test_report_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.read_report(tmp_path / "none.txt")


def test_model_binary_must_be_newer_than_its_sources(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "model").mkdir()
    with pytest.raises(model_run.ModelError, match="not built"):
        model_run.binary(tmp_path)
    program = tmp_path / model_run.BINARY
    program.parent.mkdir(parents=True)
    program.write_text("")
    source = tmp_path / "rtl" / "purlin_rx.sv"
    source.write_text("module purlin_rx; endmodule\n")
    os.utime(program, (time.time() - 60, time.time() - 60))
    with pytest.raises(model_run.ModelError, match="older than rtl/purlin_rx.sv"):
        model_run.binary(tmp_path)
    os.utime(program, None)
    assert model_run.binary(tmp_path) == program


def test_drift_lane_trains_at_the_other_corner():
    other = lane.drift_training_end(SETTINGS)
    print(f"drift lane at tt_hot_low trains at {other}")
    assert other["corner"] == "tt_cold_high" and other["temp"] == -40 and other["vdd"] == 1.89
    back = lane.drift_training_end(dict(SETTINGS, corner="tt_cold_high"))
    assert back["corner"] == "tt_hot_low" and back["temp"] == 125


def test_drift_lane_refuses_a_corner_of_another_configuration(tmp_path):
    config = tmp_path / "drift.toml"
    config.write_text((ROOT / "benches" / "drift.toml").read_text().replace('name = "tt_cold_high"',
                                                                           'name = "tt_cold"'))
    with pytest.raises(lane.LaneError):
        lane.drift_training_end(dict(SETTINGS, corner="ss"), config)


def test_model_drift_walks_between_the_two_drift_corners():
    ends = model_bench.drift_ends({"corner": "tt"})
    print(f"model drift ends: {ends}")
    assert [end["temp"] for end in ends] == [125.0, -40.0]
    assert [end["vdd"] for end in ends] == [1.71, 1.89]


def test_model_bench_refuses_an_unknown_scenario():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "--scenario", "nosuch"],
                            capture_output=True, text=True)
    print(f"model bench with an unknown scenario: {result.stderr.strip()}")
    assert result.returncode == 2 and "unknown scenario 'nosuch'" in result.stderr


def test_logic_bench_refuses_to_run_without_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_bench.py")], env=environment,
                            capture_output=True, text=True)
    print(f"logic bench without signoff: {result.stderr.strip()}")
    assert result.returncode == 1 and "missing SIGNOFF_HEADER" in result.stderr
    assert "failures =" not in result.stdout
