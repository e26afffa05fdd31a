"""Receiver size: the lane slice and the top against their targets"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "size.tcl"
LINE = re.compile(r"^size: (rx_lane_slice|purlin_rx top without its slices) (\d+) cells \((\d+) flip-flops\), "
                  r"(\d+) um\^2, target (\d+), (within|OVER)$", re.MULTILINE)
TARGETS = {"rx_lane_slice": 2300, "purlin_rx top without its slices": 10000}


def report(message):
    print(f"test_size: {message}", flush=True)


@pytest.fixture(scope="module")
def sizes():
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH, so the size cannot be measured"
    report("synthesising the lane slice and the receiver's top with flow/size.tcl")
    result = subprocess.run([yosys, "-q", "-c", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            timeout=900)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, "flow/size.tcl failed"
    found = {match.group(1): match for match in LINE.finditer(result.stdout)}
    assert set(found) == set(TARGETS), f"flow/size.tcl printed {sorted(found)}, not both sizes"
    return found


@pytest.mark.parametrize("block", sorted(TARGETS))
def test_block_within_its_target(sizes, block):
    line = sizes[block]
    cells, flops, target = int(line.group(2)), int(line.group(3)), int(line.group(5))
    report(f"{block}: {cells} cells, {flops} flip-flops, target {target}")
    assert target == TARGETS[block]
    assert line.group(6) == ("within" if cells <= target else "OVER")
    assert cells <= target, f"{block} has {cells} cells, above its target of {target}"


def test_slice_holds_its_registered_enables(sizes):
    # Each slice drives 127 deskew enables, 7 deskew code bits, 7 trim bits and lane_rst from flops
    flops = int(sizes["rx_lane_slice"].group(3))
    report(f"the slice has {flops} flip-flops")
    assert flops >= 127 + 7 + 7 + 1
