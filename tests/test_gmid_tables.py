"""Sizing table generator tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
SCRIPT = TOOLS / "gmid_tables.py"
sys.path.insert(0, str(TOOLS))
import gmid_tables  # noqa: E402

# Oxide capacitance of the kit's 1.8 V devices, from toxe = 4.148 nm
OXIDE_F_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12


def generate(*arguments):
    command = [sys.executable, str(SCRIPT), *arguments]
    print("running", " ".join(command[1:]), flush=True)
    return subprocess.run(command, capture_output=True, text=True)


def load(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    columns = body[0].split(",")
    data = np.array([[float(field) for field in line.split(",")] for line in body[1:]])
    return comments, {name: data[:, k] for k, name in enumerate(columns)}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    result = generate("--corner", "tt", "--device", "nfet_01v8", "pfet_01v8", "--length", "0.15",
                      "--out", str(folder), "--work", str(folder / "runs"))
    assert result.returncode == 0, result.stderr
    return folder


# Device tables

def test_header_and_columns(tables):
    comments, table = load(tables / "gmid_nfet_01v8_tt.csv")
    text = "\n".join(comments)
    assert "tools/gmid_tables.py" in text and "Do not edit by hand" in text
    assert "corner tt: process tt, vdd 1.8 V, 27 C" in text
    assert list(table) == list(gmid_tables.GMID_COLUMNS)
    assert np.all(table["l_um"] == 0.15)
    assert table["vgs"][0] == 0.0 and table["vgs"][-1] == pytest.approx(1.8)
    assert np.allclose(np.diff(table["vgs"]), 0.01)


def test_weak_inversion_gm_over_id(tables):
    _, table = load(tables / "gmid_nfet_01v8_tt.csv")
    weak = table["id_per_um"] < 1e-10
    print("weak inversion gm/ID", table["gm_over_id"][weak].min(), "to", table["gm_over_id"][weak].max())
    assert weak.sum() >= 10
    assert np.all((table["gm_over_id"][weak] > 20) & (table["gm_over_id"][weak] < 35))


def test_gm_over_id_falls_above_threshold(tables):
    _, table = load(tables / "gmid_nfet_01v8_tt.csv")
    assert np.all(np.diff(table["id_per_um"]) > 0)
    strong = table["id_per_um"] > 1e-7
    assert strong.sum() >= 50
    assert np.all(np.diff(table["gm_over_id"][strong]) < 0)


def test_pfet_against_nfet_current(tables):
    _, nfet = load(tables / "gmid_nfet_01v8_tt.csv")
    _, pfet = load(tables / "gmid_pfet_01v8_tt.csv")
    ratio = pfet["id_per_um"][-1] / nfet["id_per_um"][-1]
    print("pfet to nfet current density at 1.8 V:", ratio)
    assert 0.25 < ratio < 2 / 3


def test_gate_capacitance_and_ft(tables):
    _, table = load(tables / "gmid_nfet_01v8_tt.csv")
    strong = table["cgg_per_um"][-1] / (OXIDE_F_PER_UM2 * 0.15)
    print("cgg at 1.8 V over Cox*L:", strong)
    assert 0.8 < strong < 1.6
    assert table["cgg_per_um"][-1] > table["cgg_per_um"][0]
    gm = table["gm_over_id"] * table["id_per_um"]
    assert np.allclose(table["ft_ghz"], gm / (2 * np.pi * table["cgg_per_um"]) / 1e9, rtol=1e-4)
    assert np.allclose(table["intrinsic_gain"], table["gm_over_id"] / table["gds_over_id"], rtol=1e-4)


# Failures

def test_unknown_corner_fails(tmp_path):
    result = generate("--corner", "nocorner", "--device", "nfet_01v8", "--length", "0.15",
                      "--out", str(tmp_path), "--work", str(tmp_path / "runs"))
    assert result.returncode != 0
    assert "unknown corner 'nocorner'" in result.stderr
    assert not list(tmp_path.glob("*.csv"))


def test_ngspice_failure_fails(tmp_path):
    result = generate("--corner", "tt", "--device", "nfet_01v8", "--length", "0.01",
                      "--out", str(tmp_path), "--work", str(tmp_path / "runs"))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_check_finds_a_changed_table(tables, tmp_path):
    committed = tmp_path / "committed"
    committed.mkdir()
    source = tables / "gmid_nfet_01v8_tt.csv"
    (committed / source.name).write_text(source.read_text())
    arguments = ("--check", "--corner", "tt", "--device", "nfet_01v8", "--length", "0.15",
                 "--out", str(committed), "--work", str(tmp_path / "regenerated"))
    assert generate(*arguments).returncode == 0

    # Raise one current density by 1%
    lines = source.read_text().splitlines()
    row = next(k for k, line in enumerate(lines) if line.startswith("0.15,0.90,"))
    fields = lines[row].split(",")
    fields[2] = f"{float(fields[2]) * 1.01:.6g}"
    lines[row] = ",".join(fields)
    (committed / source.name).write_text("\n".join(lines) + "\n")
    result = generate(*arguments)
    assert result.returncode == 1
    assert "row" in result.stderr and "id_per_um" in result.stderr


def test_compare_tolerance(tmp_path):
    table = "# title\na,b\n1,100\n2,200\n"
    generated, committed = tmp_path / "generated.csv", tmp_path / "committed.csv"
    generated.write_text(table)
    committed.write_text(table.replace("200", "200.01"))
    assert gmid_tables.compare(generated, committed) == []
    committed.write_text(table.replace("200", "200.5"))
    assert len(gmid_tables.compare(generated, committed)) == 1
    committed.write_text(table.replace("2,200\n", ""))
    assert gmid_tables.compare(generated, committed)
    assert gmid_tables.compare(generated, tmp_path / "missing.csv")


# Delay measurement

def test_delay_of_known_ramps():
    time = np.linspace(0, 100e-12, 1001)
    falling = np.clip(1.8 - 1.8 * (time - 20e-12) / 10e-12, 0, 1.8)
    rising = np.clip(1.8 * (time - 37e-12) / 20e-12, 0, 1.8)
    assert gmid_tables.delay(time, falling, rising, 0.9, True, 0, 1) == pytest.approx(22e-12, abs=1e-15)
    assert gmid_tables.delay(time, rising, falling, 0.9, False, 0, 1) is None
    assert gmid_tables.delay(time, falling, rising, 0.9, False, 0, 1) is None
    assert gmid_tables.delay(time, falling, np.zeros_like(time), 0.9, True, 0, 1) is None
    assert gmid_tables.delay(time, falling, rising, 0.9, True, 50e-12, 1) is None


def test_inverter_table(tmp_path):
    result = generate("--corner", "tt", "--device", "inverter", "--out", str(tmp_path), "--work", str(tmp_path / "runs"))
    assert result.returncode == 0, result.stderr
    _, delays = load(tmp_path / "inverter_delay_tt.csv")
    _, slopes = load(tmp_path / "inverter_slope_tt.csv")
    assert len(delays["load_ff"]) == 15 and np.all(delays["wp_um"] == 2 * delays["wn_um"])
    for size in (1.0, 2.0, 4.0):
        rows = delays["wn_um"] == size
        assert np.all(np.diff(delays["rise_ps"][rows]) > 0) and np.all(np.diff(delays["fall_ps"][rows]) > 0)

    # Slope scales as one over width
    print("rise ps/fF", slopes["rise_ps_per_ff"], "fall ps/fF", slopes["fall_ps_per_ff"])
    for column in ("rise_ps_per_ff", "fall_ps_per_ff"):
        assert 3.0 < slopes[column][0] / slopes[column][2] < 5.0
        assert 0.5 < slopes[column][0] < 10
    assert np.all((slopes["intrinsic_ps"] > 2) & (slopes["intrinsic_ps"] < 60))
