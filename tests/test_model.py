"""Link model tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

BUILD = ROOT / "build" / "model"
HAND = ROOT / "tests" / "cases" / "tt_hand.txt"
UI = 500.0
LOW = 17.0


@pytest.fixture(scope="module")
def tester():
    """Build the test program of the link equations, which needs no logic."""
    print("model: building the equation test program")
    subprocess.run(["make", "-C", "model", "-j2", "../build/model/model_test"], cwd=ROOT, check=True,
                   capture_output=True)
    return BUILD / "model_test"


@pytest.fixture(scope="module")
def model():
    """Build the whole model around the Verilated logic."""
    print("model: building the link model")
    result = subprocess.run(["make", "-C", "model", "-j2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return BUILD / "purlin_model"


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            try:
                values[name.strip()] = float(value.split()[0])
            except ValueError:
                values[name.strip()] = value.strip()
    return values


def run(program, *args):
    """Run the model and return its figures and output, holding its exit code to its failed checks."""
    result = subprocess.run([str(program), *map(str, args)], capture_output=True, text=True)
    values = figures(result.stdout)
    expected = 1 if values.get("failures", 0) else 0
    assert result.returncode == expected, f"exit code {result.returncode} with {values.get('failures')} failures\n" + \
        result.stderr
    return values, result.stdout


def with_pulse(path, samples, start=0.0, step=10.0):
    """Write the hand-made parameters with another pulse."""
    lines = []
    for line in HAND.read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key == "pulse_mv":
            line = "pulse_mv " + " ".join(f"{v:.6f}" for v in samples)
        elif key == "pulse_start_ps":
            line = f"pulse_start_ps {start}"
        elif key == "pulse_step_ps":
            line = f"pulse_step_ps {step}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def trapezoid(path):
    """A pulse with a flat main cursor of 100 mV and a flat post cursor of 20 mV, on a 10 ps grid."""
    times = np.arange(0, 7501, 10.0)
    knots_t = [0, 100, 500, 600, 1000, 1100, 7500]
    knots_v = [0, 100, 100, 20, 20, 0, 0]
    return with_pulse(path, np.interp(times, knots_t, knots_v))


# Pulse and channel

def test_pulse_interpolates_between_samples(tester, tmp_path):
    params = trapezoid(tmp_path / "trapezoid.txt")
    values, _ = run(tester, "pulse", params, -5, 0, 50, 75, 300, 550, 1050, 7600)
    expected = {-5: 0, 0: 0, 50: 50, 75: 75, 300: 100, 550: 60, 1050: 10, 7600: 0}
    for t, v in expected.items():
        print(f"pulse({t}) = {values[f'pulse {t}']:.3f}, expected {v}")
        assert values[f"pulse {t}"] == pytest.approx(v, abs=1e-9)


def test_pad_adds_the_pulses_of_each_one(tester, tmp_path):
    # Bits 1 0 1 1 in slots 0, 500, 1000, 1500
    params = trapezoid(tmp_path / "trapezoid.txt")
    values, _ = run(tester, "pad", params, 300, 800, 1300, 1800, 2300)
    expected = {300: LOW + 100, 800: LOW + 20, 1300: LOW + 100, 1800: LOW + 100 + 20, 2300: LOW + 20}
    for t, v in expected.items():
        assert values[f"pad {t}"] == pytest.approx(v, abs=1e-9)


# Eye

def test_eye_of_a_synthetic_pulse(tester, tmp_path):
    # Height is the main cursor less the post cursor, 80 mV. The eye opens at 60 ps, where the rising main
    # cursor 2t - 120 crosses zero, and closes at 550 ps, where 80 - 1.6 (t - 500) does: 490 ps wide.
    params = trapezoid(tmp_path / "trapezoid.txt")
    values, _ = run(tester, "eye", params)
    print(f"eye {values['eye_height_mv']:.3f} mV, {values['eye_width_ui']:.4f} UI, "
          f"open from {values['open_from_ps']:.2f} to {values['open_to_ps']:.2f} ps")
    assert values["eye_height_mv"] == pytest.approx(80.0, abs=1e-6)
    assert values["open_from_ps"] == pytest.approx(60.0, abs=0.05)
    assert values["open_to_ps"] == pytest.approx(550.0, abs=0.05)
    assert values["eye_width_ui"] == pytest.approx(0.98, abs=2e-4)
    assert values["centre_ps"] == pytest.approx(300.0, abs=1.0)


def test_eye_matches_the_lane_measurement(tester):
    # Build the pad waveform of 3 PRBS7 periods and measure it as the transistor lane bench does
    params = HAND.read_text().split("\n")
    pulse = np.array([float(v) for line in params if line.startswith("pulse_mv") for v in line.split()[1:]])
    step = 10.0
    bits = measure.prbs7(3 * 127)
    time = np.arange(0, 3 * 127 * UI, step)
    wave = np.full(time.size, LOW)
    for n, bit in enumerate(bits):
        if bit:
            index = int(n * UI / step)
            end = min(time.size, index + pulse.size)
            wave[index:end] += pulse[:end - index]
    eye = measure.locate_eye(time * 1e-12, wave * 1e-3, bits, UI * 1e-12, 2 * UI * 1e-12)
    values, _ = run(tester, "eye", HAND)
    print(f"model eye {values['eye_height_mv']:.2f} mV {values['eye_width_ui']:.3f} UI, "
          f"measure.py {eye.height * 1e3:.2f} mV {eye.width_ui:.3f} UI")
    assert values["eye_height_mv"] == pytest.approx(eye.height * 1e3, abs=0.2)
    assert values["eye_width_ui"] == pytest.approx(eye.width_ui, abs=0.005)


# Error rate

@pytest.mark.parametrize("x, expected", [(0.0, 0.5), (1.0, 0.15865525393), (3.0, 1.3498980316e-3),
                                         (7.0, 1.279812544e-12)])
def test_q_function(tester, x, expected):
    values, _ = run(tester, "q", x)
    assert values["q"] == pytest.approx(expected, rel=1e-8)
    assert values["log10_q"] == pytest.approx(math.log10(expected), abs=1e-5)


def test_q_function_tail_stays_finite_and_continuous(tester):
    below, _ = run(tester, "q", 29.999)
    above, _ = run(tester, "q", 30.001)
    far, _ = run(tester, "q", 40)
    expected = (-800 - math.log(40 * math.sqrt(2 * math.pi)) + math.log(1 - 1 / 1600 + 3 / 40 ** 4)) / math.log(10)
    # Across the switch to the series the logarithm falls at its slope, about x / ln 10 a unit
    assert below["log10_q"] - above["log10_q"] == pytest.approx(0.002 * 30 / math.log(10), abs=1e-3)
    assert far["log10_q"] == pytest.approx(expected, abs=1e-3)


def test_ber_counts_each_prbs7_pattern(tester, tmp_path):
    # On the flat top of the trapezoid each bit sits 40 mV from a threshold at LOW + 60 when the bit
    # before it differs (64 of 127 patterns, one per run) and 60 mV when it is the same (63 patterns).
    params = trapezoid(tmp_path / "trapezoid.txt")
    bits = measure.prbs7(127)
    changes = int(np.count_nonzero(bits != np.roll(bits, 1)))
    assert changes == 64
    for sigma in (10.0, 20.0):
        q = lambda x: 0.5 * math.erfc(x / math.sqrt(2))
        expected = (changes * q(40 / sigma) + (127 - changes) * q(60 / sigma)) / 127
        for jitter in (0.0, 5.0):
            values, _ = run(tester, "ber", params, 300, LOW + 60, sigma, jitter)
            print(f"sigma {sigma} mV jitter {jitter} ps: log10 BER {values['log10_ber']:.4f}, "
                  f"expected {math.log10(expected):.4f}")
            assert values["log10_ber"] == pytest.approx(math.log10(expected), abs=1e-6)
            assert values["lowest_one"] == pytest.approx(LOW + 100)
            assert values["highest_zero"] == pytest.approx(LOW + 20)


def test_ber_adds_jitter_through_the_slope(tester, tmp_path):
    # At 90 ps the main cursor rises 1 mV a ps and the post cursors fall 0.8 and 0.2 mV a ps, so each
    # pattern's noise grows in quadrature with its own slope times the jitter
    params = trapezoid(tmp_path / "trapezoid.txt")
    bits = measure.prbs7(127)
    knots_t, knots_v = [0, 100, 500, 600, 1000, 1100, 7500], [0, 100, 100, 20, 20, 0, 0]
    cursor = lambda t: np.interp(t, knots_t, knots_v)
    q = lambda x: 0.5 * math.erfc(x / math.sqrt(2))
    threshold, sigma, jitter, phase = LOW + 60, 4.0, 5.0, 90.0
    total = 0.0
    for n in range(127):
        level = lambda t: LOW + sum(cursor(t + UI * k) for k in range(3) if bits[(n - k) % 127])
        slope = (level(phase + 1) - level(phase - 1)) / 2
        distance = level(phase) - threshold if bits[n] else threshold - level(phase)
        total += q(distance / math.sqrt(sigma ** 2 + (slope * jitter) ** 2))
    quiet, _ = run(tester, "ber", params, phase, threshold, sigma, 0.0)
    shaky, _ = run(tester, "ber", params, phase, threshold, sigma, jitter)
    print(f"log10 BER {quiet['log10_ber']:.3f} without jitter, {shaky['log10_ber']:.3f} with 5 ps, "
          f"expected {math.log10(total / 127):.3f}")
    assert shaky["log10_ber"] == pytest.approx(math.log10(total / 127), abs=1e-4)
    assert shaky["log10_ber"] > quiet["log10_ber"] + 1


# Deserialiser order and lclk timing

@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_deserialiser_delivers_bits_in_time_order(tester, phase):
    result = subprocess.run([str(tester), "deser", str(phase), "250"], capture_output=True, text=True, check=True)
    bits = measure.prbs7(127)
    loads = [line.split() for line in result.stdout.splitlines() if line.startswith("lclk")]
    assert len(loads) >= 8
    for fields in loads:
        lclk, sclk_index = float(fields[1]), int(fields[3])
        chunk = [int(b) for b in fields[5:]]
        # lclk rises div4 after every fourth sclk rise, starting at the chosen phase
        assert sclk_index % 4 == phase
        assert lclk == pytest.approx(1300 + 1000 * sclk_index + 250)
        # The load holds the odd decisions of the four sclk_b rises before it and the even decisions of
        # the four sclk rises up to its own, so the odd slicer's oldest bit comes first
        if sclk_index >= 4:
            first = 2 * (sclk_index - 4) + 1
            assert chunk == list(bits[first:first + 8]), f"load after sclk {sclk_index}"
    print(f"phase {phase}: {len(loads)} loads in time order")


# Parameters

def garbled(tmp_path, change):
    lines = HAND.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


CHANGES = {
    "missing key": lambda lines: [l for l in lines if not l.startswith("vmid_mv")],
    "unknown key": lambda lines: lines + ["vmid_offset_mv 3"],
    "not a number": lambda lines: [("clock_rx_ps fast" if l.startswith("clock_rx_ps") else l) for l in lines],
    "twice": lambda lines: lines + ["div4_ps 250"],
    "short pulse": lambda lines: [(" ".join(l.split()[:200]) if l.startswith("pulse_mv") else l) for l in lines],
    "short offset table": lambda lines: [(" ".join(l.split()[:100]) if l.startswith("preamp_offset_mv") else l)
                                         for l in lines],
    "codes without 126": lambda lines: [(" ".join(l.split()[:-1]) if l.startswith("deskew_") else l)
                                        for l in lines],
    "truncated": lambda lines: lines[:12],
}


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_garbled_params_fail(tester, tmp_path, name):
    path = garbled(tmp_path, CHANGES[name])
    result = subprocess.run([str(tester), "params", str(path)], capture_output=True, text=True)
    print(f"{name}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert "error" in result.stderr


def test_hand_made_params_read(tester):
    values, _ = run(tester, "params", HAND)
    assert values["pulse_samples"] == 751
    assert values["deskew_sclk_64"] == pytest.approx(1200 + 12.5 * 64)


# The model program

@pytest.mark.parametrize("args, message", [
    (["--params", "tests/cases/tt_hand.txt", "--scenario", "sideways"], "unknown scenario"),
    (["--params", "tests/cases/no_such_file.txt", "--scenario", "normal"], "cannot be read"),
    (["--params", "tests/cases/tt_hand.txt", "--scenario", "drift"], "--far-params"),
    (["--scenario", "normal"], "--params"),
    (["--params", "tests/cases/tt_hand.txt", "--scenario", "normal", "--limit-us", "soon"], "--limit-us"),
])
def test_model_refuses_bad_input(model, args, message):
    result = subprocess.run([str(model), *args], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert message in result.stderr


def test_model_refuses_garbled_params(model, tmp_path):
    path = garbled(tmp_path, CHANGES["not a number"])
    result = subprocess.run([str(model), "--params", str(path), "--scenario", "normal"], capture_output=True,
                            text=True)
    assert result.returncode == 2
    assert "clock_rx_ps" in result.stderr


# Whole scenarios on the hand-made parameters

FAR = ROOT / "tests" / "cases" / "tt_hand_far.txt"


def scenario(model, name, *extra):
    """Run one scenario and return its figures and the lines of its failed checks."""
    print(f"model: running scenario {name} {' '.join(map(str, extra))}".rstrip(), flush=True)
    values, text = run(model, "--params", HAND, "--scenario", name, *extra)
    failed = [line for line in text.splitlines() if line.startswith("model: FAIL")]
    for line in failed:
        print(line)
    print(f"model: {name} reported {values.get('failures')} failures", flush=True)
    return values, failed


def test_drift_stopped_before_its_walk_ends_fails(model):
    # Training and the latency search take about 13 us, so 100 us stops the walk a quarter of the way
    values, failed = scenario(model, "drift", "--far-params", FAR, "--limit-us", 100)
    assert values["failures"] >= 2
    assert any("drift: the walk and hold ran" in line for line in failed)
    assert any("reached its limit of 100 us" in line for line in failed)


def test_training_stopped_at_its_limit_fails(model):
    values, failed = scenario(model, "normal", "--limit-us", 5)
    assert values["failures"] >= 1
    assert any("reached its limit of 5 us" in line for line in failed)


def test_failed_checks_end_with_exit_code_one_and_the_figures(model):
    # A script sees the failure in the exit code and still reads every figure
    result = subprocess.run([str(model), "--params", str(HAND), "--scenario", "normal", "--limit-us", "5"],
                            capture_output=True, text=True)
    values = figures(result.stdout)
    print(f"model: normal stopped at 5 us exited {result.returncode} with {values.get('failures')} failures")
    assert result.returncode == 1
    assert values["failures"] >= 1
    assert "training_us" in values and "eye_height_mv" in values


def test_retrains_match_the_first_training(model):
    # Restarts after LINK_UP and in TRIM, DESKEW and ALIGN, with no spare, one and both in use
    values, failed = scenario(model, "retrain")
    assert failed == []
    assert values["failures"] == 0


def test_stopped_clock_clears_valid_at_every_phase(model):
    # Five stops across a word, three of which leave rx_valid high as the clock stops
    values, failed = scenario(model, "clockstop")
    assert failed == []
    assert values["failures"] == 0
    assert 2000 < values["valid_after_stop_ns"] <= 264 * 8.0013


def test_clockstop_stopped_before_its_hold_ends_fails(model):
    # Training and 500 mission words take about 15 us, so 20 us stops the hold after the stop short
    values, failed = scenario(model, "clockstop", "--limit-us", 20)
    assert values["failures"] >= 1
    assert any("us after the stop" in line for line in failed)


def test_slowest_training_ends_within_its_limit(model):
    # Both spares, a lane walked to the far end of the trim range, a late eye and a late replica lock
    values, failed = scenario(model, "slowest")
    assert failed == []
    assert values["failures"] == 0
    assert values["training_us"] <= 20
    assert values["train_cycles"] > 0


def test_retrains_keep_an_eye_whose_edge_lies_at_code_zero(model):
    values, failed = scenario(model, "retrain_edge")
    assert failed == []
    assert values["failures"] == 0
    assert values["retrain_us"] <= 20


def test_too_many_bad_lanes_leave_no_lane_twice_in_the_map(model):
    values, failed = scenario(model, "toomanybad")
    assert failed == []
    assert values["failures"] == 0


def test_skew_trains_every_lane_near_its_eye_centre(model):
    values, failed = scenario(model, "skew")
    assert failed == []
    assert values["failures"] == 0


def test_skew_check_catches_a_run_from_code_zero_taken_as_complete(tmp_path):
    # The check accepts two eyes only for a lane whose eye edge lies at code 0, so a sweep that takes
    # every run from code 0 as complete must still fail it on the lanes whose edge lies elsewhere
    for folder in ["rtl", "model", "fw"]:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    path = tmp_path / "rtl" / "rx_deskew_lane.sv"
    text = path.read_text()
    for old, new in [("if (closes_kept || (!run_bottom && !have_complete)) begin",
                      "if (closes_kept || !have_complete) begin"),
                     ("complete_if_fail = have_complete || (in_run && !run_bottom) || closes_kept;",
                      "complete_if_fail = have_complete || in_run || closes_kept;")]:
        assert old in text, "rx_deskew_lane.sv no longer holds the line the planted bug replaces"
        text = text.replace(old, new, 1)
    path.write_text(text)
    print("model: building the link model with every run from code 0 taken as complete", flush=True)
    result = subprocess.run(["make", "-C", str(tmp_path / "model"), "-j4", "../build/model/purlin_model"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values, failed = scenario(tmp_path / "build" / "model" / "purlin_model", "skew")
    assert values["failures"] >= 8
    assert sum("FAIL skew: lane" in line and "chose code" in line for line in failed) >= 8

