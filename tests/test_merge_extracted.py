"""Merged extracted netlists"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
SCRIPT = TOOLS / "merge_extracted.py"
CASES = ROOT / "tests" / "cases" / "merge_extracted"
LIBRARY = CASES / "library.toml"
sys.path.insert(0, str(TOOLS))
import kit_header  # noqa: E402
import merge_extracted  # noqa: E402

VOLTAGE = re.compile(r"^v\((\w+)\) = (\S+)$")
NODES = ("out", "mirror", "tail", "bias")


def run(*cells, output):
    command = [sys.executable, str(SCRIPT), *cells, "--config", str(LIBRARY), "--input", str(CASES),
               "--output", str(output)]
    print("running merge_extracted.py", " ".join(cells), flush=True)
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def merged(cell):
    """Merge one case in memory and return its lines and counts."""
    text, before, after = merge_extracted.merge((CASES / f"{cell}.spice").read_text(), cell, cell)
    print(f"{cell}: {before} to {after}", flush=True)
    return text.splitlines(), before, after


def device(lines, name):
    """Return the named device line's parameters."""
    line = next(line for line in lines if line.split()[0] == name)
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_two_identical_fingers_merge_into_one_device():
    lines, before, after = merged("fingers")
    assert (before["devices"], after["devices"]) == (4, 2)
    assert device(lines, "X0")["m"] == "2"
    assert device(lines, "X0")["mult"] == "2"
    assert not any(line.startswith(("X1 ", "X3 ")) for line in lines)


def test_a_finger_extracted_the_other_way_round_merges_with_its_twin():
    lines, _, _ = merged("fingers")
    parameters = device(lines, "X2")
    assert parameters["m"] == "2"
    assert (parameters["ad"], parameters["as"]) == ("0.28", "0.14")
    assert next(line for line in lines if line.startswith("X2 ")).split()[1:5] == ["s", "g", "d", "vss"]


def test_fingers_that_differ_stay_apart():
    lines, before, after = merged("differing")
    assert before["devices"] == after["devices"] == 7
    for line in lines:
        assert " m=" not in line and "mult=" not in line


def test_an_existing_multiplier_is_summed():
    lines, before, after = merged("multiplied")
    assert (before["devices"], after["devices"]) == (4, 2)
    assert (device(lines, "X0")["m"], device(lines, "X0")["mult"]) == ("4", "4")
    assert device(lines, "X2")["m"] == "4"
    assert device(lines, "X2")["mult"] == "2"


def test_parallel_capacitors_sum():
    lines, before, after = merged("capacitors")
    assert (before["capacitors"], after["capacitors"]) == (5, 3)
    values = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("C")}
    assert set(values) == {"C0", "C2", "C4"}
    assert values["C0"] == pytest.approx(3e-15, rel=1e-12)
    assert values["C2"] == pytest.approx(3.5e-15, rel=1e-12)
    assert values["C4"] == pytest.approx(1.25e-15, rel=1e-12)
    assert "R0 a b 100" in lines


def test_the_script_writes_each_cell_with_its_origin_first(tmp_path):
    result = run("fingers", "capacitors", output=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "fingers: 4 devices to 2, 0 capacitors to 0" in result.stdout
    assert "capacitors: 0 devices to 0, 5 capacitors to 3" in result.stdout
    first = (tmp_path / "fingers.spice").read_text().splitlines()[0]
    assert first == "* fingers, generated from signoff's extraction by tools/merge_extracted.py"


@pytest.mark.parametrize("cells, message", [
    (["fingers", "garbled"], "garbled.spice line 4: garbled device line, 'l' is no parameter"),
    (["fingers", "absent"], "cannot read"),
    (["fingers", "unlisted"], "unknown cell unlisted"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, cells, message):
    output = tmp_path / "merged"
    result = run(*cells, output=output)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def operating_point(cell_text, folder):
    """Return the mirror's node voltages at its DC operating point."""
    folder.mkdir()
    (folder / "mirror.spice").write_text(cell_text)
    (folder / "header.spice").write_text(kit_header.header("tt"))
    (folder / "deck.sp").write_text("\n".join([
        "Mirror operating point", ".include header.spice", ".include mirror.spice",
        "vdd vdd 0 1.8", "vinp inp 0 1.2", "vinn inn 0 1.201",
        "xmirror inp inn out bias vdd 0 mirror",
        ".option reltol=1e-7 vntol=1e-10 abstol=1e-16",
        ".control", "set num_threads=1", "option numdgt=12", "op",
        *[f"print v(xmirror.{node})" if node in ("mirror", "tail") else f"print v({node})" for node in NODES],
        ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    voltages = {}
    for line in result.stdout.splitlines():
        match = VOLTAGE.match(line.strip().replace("xmirror.", ""))
        if match:
            voltages[match.group(1)] = float(match.group(2))
    assert set(voltages) == set(NODES), result.stdout[-2000:]
    return voltages


def test_merged_netlist_keeps_the_operating_point(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    unmerged_text = (CASES / "mirror.spice").read_text()
    merged_text, before, after = merge_extracted.merge(unmerged_text, "mirror", "mirror")
    assert (before["devices"], after["devices"]) == (12, 7)
    print("mirror: operating point of the unmerged netlist", flush=True)
    unmerged = operating_point(unmerged_text, tmp_path / "unmerged")
    print("mirror: operating point of the merged netlist", flush=True)
    merged = operating_point(merged_text, tmp_path / "merged")
    for node in NODES:
        print(f"mirror: {node} {unmerged[node]:.9f} V unmerged, {merged[node]:.9f} V merged")
        assert merged[node] == pytest.approx(unmerged[node], abs=1e-6)

    # Confirm that the pair and its tail conduct, so the comparison covers working devices
    assert unmerged["tail"] > 0.1
    assert 0.3 < unmerged["out"] < 1.5
