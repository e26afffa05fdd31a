"""Threshold kickback deck measurement on known waveforms"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"lanes": ROOT / "benches" / "blocks" / "vmid_kickback.sp",
         "slicers": ROOT / "benches" / "blocks" / "vmid_kickback_slicers.sp"}
RUNNER = ROOT / "tools" / "run_deck.py"

# A 5 mV sine at the PRBS7 period, 63.5 ns
SINE = "sin(0.1 5m 15.748e6)"


def control_block(deck):
    text = DECKS[deck].read_text()
    start, stop = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:stop]


def spikes(base, node, sampled_mv, off_phase_mv, prefix):
    """Return sources that put a spike on a node at every other slicer instant and a step early in every other bit.

    The slicer instants are 1.35 ns plus whole clock periods. The step lasts the first 180 ps of each
    bit, so it reaches the open-bit samples 100 and 150 ps after each edge but no slicer instant."""
    return [f"v{prefix}_base {prefix}_base 0 {base}",
            f"v{prefix}_sampled {prefix}_middle {prefix}_base pulse(0 {sampled_mv}m 1.31n 10p 10p 50p 1n)",
            f"v{prefix}_off {node} {prefix}_middle pulse(0 {off_phase_mv}m 1n 10p 10p 160p 1n)"]


def run(tmp_path, name, lines, deck="lanes"):
    """Run a deck's own control block on synthetic waveforms and return the exit code, figures and output."""
    print(f"test_vmid_kickback: running {name} through the {deck} deck's measurement")
    path = tmp_path / f"vmid_kickback_synthetic_{name}.sp"
    path.write_text("\n".join([f"Synthetic kickback waveforms, {name}"] + lines + [control_block(deck), ".end"]) + "\n")
    result = subprocess.run([sys.executable, str(RUNNER), str(path), "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def waveforms(**cases):
    """Return a sine on each case's vmid and spikes of (sampled, off-phase) mV on its inn."""
    lines = []
    for case, (sampled, off_phase) in cases.items():
        lines += [f"vvmid{case} vmid{case} 0 {SINE}"] + spikes(0.1, f"inn{case}", sampled, off_phase, f"inn{case}")
    return lines


def lanes(n18=(10, 6)):
    return waveforms(**{"1": (10, 0), "18": n18})


def test_known_sine_and_spikes(tmp_path):
    code, figures, output = run(tmp_path, "known", lanes())
    assert code == 0, output
    assert figures["vmid_pp_mv_n18"] == pytest.approx(10, abs=0.1)
    assert figures["vmid_mean_v_n18"] == pytest.approx(0.1, abs=1e-4)
    assert abs(figures["vmid_drift_mv_n18"]) < 0.05
    assert figures["inn_sampled_pp_mv_n18"] == pytest.approx(10, abs=0.1)
    assert figures["inn_open_bit_pp_mv_n18"] == pytest.approx(10, abs=0.1)
    assert "vmid_kickback: FAIL eighteen lanes" in output


@pytest.mark.parametrize("sampled, off_phase", [(4, 8), (8, 4)])
def test_sampled_and_open_bit_figures_in_either_order(tmp_path, sampled, off_phase):
    code, figures, output = run(tmp_path, f"order_{sampled}_{off_phase}", lanes((sampled, off_phase)))
    assert code == 0, output
    assert figures["inn_sampled_pp_mv_n18"] == pytest.approx(sampled, abs=0.1)
    assert figures["inn_open_bit_pp_mv_n18"] == pytest.approx(max(sampled, off_phase), abs=0.1)
    verdict = "pass" if sampled < 5 else "FAIL"
    assert f"vmid_kickback: {verdict} eighteen lanes" in output


def test_reduced_lane_that_differs_fails(tmp_path):
    code, figures, output = run(tmp_path, "reduction", waveforms(**{"1": (10, 0), "1r": (12, 0)}), "slicers")
    assert code == 0, output
    assert figures["reduction_error_mv"] == pytest.approx(2, abs=0.1)
    assert "vmid_kickback_slicers: FAIL the reduced lane" in output


def test_reduced_lane_that_agrees_passes(tmp_path):
    code, figures, output = run(tmp_path, "agreement", waveforms(**{"1": (10, 0), "1r": (10.5, 0)}), "slicers")
    assert code == 0, output
    assert figures["inn_sampled_pp_mv_n1r"] == pytest.approx(10.5, abs=0.1)
    assert "vmid_kickback_slicers: pass the reduced lane" in output


def test_missing_lane_fails_with_an_error(tmp_path):
    lines = [line.replace("inn18 ", "inn_other ") for line in lanes()]
    code, _, output = run(tmp_path, "missing", lines)
    assert code != 0
    assert "ngspice failed" in output
    log = ROOT / "build" / "decks" / "vmid_kickback_synthetic_missing" / "tt" / "ngspice.log"
    assert "no such vector v(inn18)" in log.read_text()
