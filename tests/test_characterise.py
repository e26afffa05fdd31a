"""Link model characterisation"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import measure  # noqa: E402
from characterise import CharacteriseError  # noqa: E402

UI = 500e-12
ORIGIN = 3.5e-9
HEADER = """* tt
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
.param vddq_tx=0.5
.param vddq_rx=0.5
"""


def known_pulse(t):
    """Return a pad pulse that starts 300 ps into its slot, peaks near 180 mV and rings once."""
    x = np.clip((t - 300e-12) / 120e-12, 0, None)
    main = 0.18 * (x / 2) ** 2 * np.exp(2 - x)
    ring = -0.012 * np.exp(-((t - 1.6e-9) / 200e-12) ** 2)
    return main + ring


def waveform(bits, origin, scale=1.0, low=0.002):
    time = np.arange(0, origin + (len(bits) + 1) * UI, 2e-12)
    voltage = np.full(time.size, low)
    for index, bit in enumerate(bits):
        if bit:
            voltage += scale * known_pulse(time - origin - index * UI)
    return time, voltage


def fit(time, voltage, bits):
    return characterise.fit_pulse(time, voltage, bits, ORIGIN, 4, len(bits) - 2, history=0)


def samples():
    return known_pulse(np.arange(characterise.PULSE_CURSORS * 50) * 10e-12)


# Pulse fit

def test_pulse_fit_recovers_a_known_pulse():
    bits = measure.prbs7(48)
    result = fit(*waveform(bits, ORIGIN), bits)
    error = np.max(np.abs(result.pulse - samples()))
    print(f"pulse fit: peak {result.pulse.max() * 1e3:.1f} mV, worst error {error * 1e6:.1f} uV, "
          f"residual {result.residual * 1e6:.2f} uV, low {result.low * 1e3:.2f} mV")
    assert error < 0.2e-3
    assert result.low == pytest.approx(0.002, abs=0.1e-3)
    assert result.residual < 0.1e-3
    assert result.pre_cursor < 0.2e-3


def test_pulse_fit_scales_with_the_waveform():
    bits = measure.prbs7(48)
    result = fit(*waveform(bits, ORIGIN, scale=2.0), bits)
    print(f"pulse fit at twice the swing: peak {result.pulse.max() * 1e3:.1f} mV")
    assert np.max(np.abs(result.pulse - 2 * samples())) < 0.4e-3
    assert result.pulse.max() == pytest.approx(2 * samples().max(), rel=0.01)


def test_pulse_fit_sees_a_stream_one_ui_late():
    bits = measure.prbs7(48)
    result = fit(*waveform(bits, ORIGIN + UI), bits)
    peak = int(np.argmax(result.pulse))
    print(f"pulse fit on a stream one UI late: peak at sample {peak}, expected {int(np.argmax(samples())) + 50}")
    assert peak == int(np.argmax(samples())) + 50
    assert np.max(np.abs(result.pulse - samples())) > 0.1


def test_pulse_fit_flags_a_stream_one_ui_early():
    bits = measure.prbs7(48)
    result = fit(*waveform(bits, ORIGIN - UI), bits)
    print(f"pulse fit on a stream one UI early: pre-cursor {result.pre_cursor * 1e3:.1f} mV")
    assert result.pre_cursor > 0.05 * result.pulse.max()


def test_pulse_fit_refuses_too_few_bits():
    bits = measure.prbs7(24)
    with pytest.raises(CharacteriseError, match="too few equations"):
        fit(*waveform(bits, ORIGIN), bits)


def test_step_shape_crosses_half_where_the_step_does():
    pulse = samples()
    shape, half = characterise.step_shape(pulse, 50)
    time = np.arange(pulse.size) * 10e-12
    step = sum(known_pulse(time - k * UI) for k in range(20))
    expected = np.interp(0.5, step / step[-1], time) / 10e-12
    print(f"step shape: 50% at sample {half:.2f}, expected {expected:.2f}")
    assert shape[-1] == pytest.approx(1.0)
    assert half == pytest.approx(expected, abs=0.2)


def known_step(time):
    """Return a step that rises 80% in a fast edge and creeps to 1 afterwards, 50% at 100 ps."""
    fast = 0.8 / (1 + np.exp(-(time - 90e-12) / 20e-12))
    slow = 0.2 * np.clip((time - 100e-12) / 1e-9, 0, 1)
    return fast + slow


def test_edge_points_follow_a_known_step():
    time = np.arange(700) * 10e-12
    shape = known_step(time)
    shape = shape / shape[-1]
    half = np.interp(0.5, shape[:30], np.arange(30))
    moments, levels = characterise.edge_points(shape, half)
    exact = np.interp(moments + half * 10e-12, time, shape)
    print(f"edge points: {len(moments)} points from {moments[0] * 1e12:.0f} to {moments[-1] * 1e12:.0f} ps, "
          f"worst level error {np.max(np.abs(levels - exact)[1:-1]):.4f}")
    assert len(moments) < 20
    assert np.all(np.diff(moments) > 0)
    assert levels[0] <= 0.05 and levels[-1] == 1
    assert np.max(np.abs(levels - exact)[1:-1]) < 0.01
    assert moments[list(levels).index(0.5)] == pytest.approx(0.0)
    # The PWL through the points stays near the shape over the edge and the tail, bar the rounded foot
    between = np.arange(-50e-12, 1.2e-9, 5e-12)
    assert np.max(np.abs(np.interp(between, moments, levels)
                         - np.interp(between + half * 10e-12, time, shape))) < 0.06


def test_edge_points_refuse_a_step_that_never_rises():
    with pytest.raises(CharacteriseError, match="never crosses"):
        characterise.edge_points(np.linspace(0, 0.4, 700), 10.0)


# Offset null

@pytest.mark.parametrize("offset", [0.0123, -0.0417])
def test_null_input_finds_a_known_offset(offset):
    inputs = np.arange(-0.09, 0.0901, 0.003)
    outputs = 0.3 * np.tanh(6 * (inputs - offset) / 0.3)
    found = characterise.null_input(inputs, outputs)
    print(f"null finder: {found * 1e3:.4f} mV for {offset * 1e3:.4f} mV")
    assert found == pytest.approx(offset, abs=20e-6)
    assert characterise.null_input(inputs, -outputs) == pytest.approx(offset, abs=20e-6)


def test_offset_windows_hold_the_line_between_the_ends():
    windows = characterise.offset_windows((0.0631, -0.0618))
    step = characterise.OFFSET_SWEEP_STEP
    print(f"offset windows: code 0 {windows[0]}, code 64 {windows[64]}, code 127 {windows[127]}")
    assert len(windows) == 128
    for code, (low, high) in enumerate(windows):
        guess = 0.0631 + (-0.0618 - 0.0631) * code / 127
        assert low <= guess - 0.006 and high >= guess + 0.006
        assert high - low == pytest.approx(6 * step)
        assert (low + characterise.OFFSET_SWEEP) / step == pytest.approx(round((low + characterise.OFFSET_SWEEP)
                                                                                / step))
    # A window near the end of the sweep stays inside it
    low, high = characterise.offset_windows((0.089, -0.089))[0]
    assert high <= characterise.OFFSET_SWEEP + 1e-12 and low >= -characterise.OFFSET_SWEEP - 1e-12


def test_null_input_refuses_a_curve_without_one_crossing():
    inputs = np.linspace(-0.09, 0.09, 61)
    with pytest.raises(CharacteriseError, match="0 times"):
        characterise.null_input(inputs, 0.1 + inputs)
    with pytest.raises(CharacteriseError, match="2 times"):
        characterise.null_input(inputs, inputs ** 2 - 0.001)


# Bisection and the front end sign

@pytest.mark.parametrize("points", [1, 3])
def test_find_flip_on_a_known_step(points):
    calls = []

    def decide(times):
        calls.append(len(times))
        return [moment < 1.2345e-9 for moment in times]

    flip = characterise.find_flip(decide, 0.5e-9, 2e-9, 1e-12, points=points)
    print(f"flip search with {points} points a round: {flip * 1e12:.2f} ps in {len(calls)} runs")
    assert flip == pytest.approx(1.2345e-9, abs=1e-12)


def test_find_flip_with_a_wide_first_round():
    calls = []

    def decide(times):
        calls.append(len(times))
        return [moment < 1.2345e-9 for moment in times]

    flip = characterise.find_flip(decide, 1.0e-9, 1.4e-9, 3e-12, points=4, first_points=5)
    print(f"flip search with a first round of 7 copies: {flip * 1e12:.2f} ps in runs of {calls}")
    assert flip == pytest.approx(1.2345e-9, abs=1.5e-12)
    assert calls == [7, 4, 4]
    with pytest.raises(CharacteriseError, match="does not flip"):
        characterise.find_flip(lambda times: [moment > 1.2e-9 for moment in times], 1.0e-9, 1.4e-9, 3e-12,
                               points=4, first_points=5)


def test_find_flip_refuses_a_bracket_without_a_flip():
    with pytest.raises(CharacteriseError, match="does not flip"):
        characterise.find_flip(lambda times: [True for _ in times], 0.0, 1e-9, 1e-12)
    with pytest.raises(CharacteriseError, match="does not flip"):
        characterise.find_flip(lambda times: [moment > 0.5e-9 for moment in times], 0.0, 1e-9, 1e-12)


def test_front_end_is_positive_when_the_pad_must_lead_the_clock():
    # A slicer that needs the pad to cross 180 ps before its sclk edge decides on the new level only for
    # earlier steps, so front_end_ps is +180 and the sampling instant is the sclk edge minus 180 ps.
    lead = 180e-12

    def decide(times):
        return [moment + lead <= characterise.FRONT_EDGE for moment in times]

    flip = characterise.find_flip(decide, characterise.FRONT_EDGE - characterise.FRONT_EARLY,
                                  characterise.FRONT_EDGE + characterise.FRONT_LATE, 0.5e-12, points=3)
    front_end = characterise.FRONT_EDGE - flip
    print(f"front end sign: {front_end * 1e12:.2f} ps for a pad lead of {lead * 1e12:.0f} ps")
    assert front_end == pytest.approx(lead, abs=1e-12)


# Noise

def test_integrated_noise_of_a_single_pole():
    # A one-pole density S0 / sqrt(1 + (f/fc)^2) integrates to S0^2 fc (atan(f2/fc) - atan(f1/fc)) in power
    s0, fc = 90e-9, 1.6e9
    frequency = np.logspace(6, np.log10(20e9), 20 * 5 + 1)
    density = s0 / np.sqrt(1 + (frequency / fc) ** 2)
    exact = s0 * np.sqrt(fc * (np.arctan(20e9 / fc) - np.arctan(1e6 / fc)))
    found = characterise.integrated_noise(frequency, density)
    print(f"integrated noise: {found * 1e6:.1f} uV for {exact * 1e6:.1f} uV")
    assert found == pytest.approx(exact, rel=0.01)
    assert characterise.integrated_noise(frequency, 2 * density) == pytest.approx(2 * exact, rel=0.01)


def test_integrated_noise_refuses_a_garbled_spectrum():
    with pytest.raises(CharacteriseError, match="increasing"):
        characterise.integrated_noise([2e6, 1e6], [1e-8, 1e-8])
    with pytest.raises(CharacteriseError, match="negative"):
        characterise.integrated_noise([1e6, 2e6], [1e-8, -1e-8])


# Deskew delay counting

def clock(time, rises, vdd=1.8, edge=40e-12):
    voltage = np.zeros(time.size)
    for rise in rises:
        voltage = np.maximum(voltage, vdd * np.clip((time - rise) / edge, 0, 1)
                             * np.clip((rise + 0.5e-9 + edge - time) / edge, 0, 1))
    return voltage


@pytest.mark.parametrize("delay", [1.25e-9, 2.81e-9, 5.53e-9])
def test_marked_delay_counts_whole_periods(delay):
    time = np.arange(0, 16e-9, 2e-12)
    marker = characterise.marker_time()
    rises = [characterise.CLOCK_START + k * 1e-9 for k in range(16) if k != characterise.MARKER_PULSE]

    # Swallow the output's first pulse, as a line at the slow corner does
    outputs = [rise + delay for rise in rises[1:]]
    found, _ = characterise.marked_delay(time, clock(time, rises), clock(time, outputs), 0.9, marker)
    print(f"marked delay: {found * 1e12:.1f} ps for {delay * 1e12:.1f} ps")
    assert found == pytest.approx(delay, abs=3e-12)


def test_marked_delay_reads_past_a_late_first_edge():
    # The first edge after the gap runs 40 ps late, as at ss; the delay comes from the settled one after it
    time = np.arange(0, 10e-9, 2e-12)
    delay = 4.21e-9
    marker = characterise.marker_time()
    rises = [characterise.CLOCK_START + k * 1e-9 for k in range(10) if k != characterise.MARKER_PULSE]
    outputs = [rise + delay + (40e-12 if rise > marker and rise < marker + 1.5e-9 else 0) for rise in rises[1:]]
    found, _ = characterise.marked_delay(time, clock(time, rises), clock(time, outputs), 0.9, marker)
    print(f"marked delay past a late first edge: {found * 1e12:.1f} ps for {delay * 1e12:.1f} ps")
    assert found == pytest.approx(delay, abs=2e-12)


def test_marked_delay_reports_a_run_too_short():
    time = np.arange(0, characterise.line_stop(1.0e-9) - 1.2e-9, 2e-12)
    rises = [characterise.CLOCK_START + k * 1e-9 for k in range(10) if k != characterise.MARKER_PULSE]
    with pytest.raises(CharacteriseError, match="too short"):
        characterise.marked_delay(time, clock(time, rises), clock(time, [r + 1.25e-9 for r in rises]), 0.9,
                                  characterise.marker_time())


def test_next_bound_covers_the_next_code():
    assert characterise.next_bound({}, 0) == characterise.LINE_DELAY_BOUND
    one = characterise.next_bound({0: 1.661e-9}, 32)
    two = characterise.next_bound({0: 1.252e-9, 32: 1.625e-9}, 64)
    print(f"delay bounds: {one * 1e12:.0f} ps at code 32 after ss code 0, {two * 1e12:.0f} ps at code 64 at tt")
    assert 2.311e-9 < one < 2.6e-9
    assert 2.023e-9 < two < 2.3e-9


def test_sweep_codes_repeats_a_run_too_short_once():
    calls = []

    def measure_code(code, bound):
        calls.append((code, round(bound * 1e12)))
        if len(calls) == 2:
            raise CharacteriseError("too few reference rises after the gap; the run is too short")
        return (1.2e-9 + code * 12e-12, 0.0, 0.0), 10.0

    results, seconds = characterise.sweep_codes([0, 32, 64], measure_code, characterise.next_bound)
    print(f"code sweep: runs {calls}, {seconds:.0f} s")
    assert [code for code, _ in calls] == [0, 32, 32, 64]
    assert calls[2][1] == calls[1][1] + 1000
    assert sorted(results) == [0, 32, 64] and seconds == 30.0

    def never(code, bound):
        raise CharacteriseError("too few reference rises after the gap; the run is too short")

    with pytest.raises(CharacteriseError, match="too short"):
        characterise.sweep_codes([0], never, characterise.next_bound)


def test_marked_delay_needs_the_gap():
    time = np.arange(0, 12e-9, 2e-12)
    rises = [0.2e-9 + k * 1e-9 for k in range(12)]
    with pytest.raises(CharacteriseError, match="no gap"):
        characterise.marked_delay(time, clock(time, rises), clock(time, [r + 1e-9 for r in rises]), 0.9,
                                  characterise.marker_time())


# Header

def test_rewrite_header_replaces_temperature_and_supplies():
    text = characterise.rewrite_header(HEADER, temp=-40, vdd=1.89, vddq_rx=0.525)
    settings = characterise.header_settings(text)
    print(f"rewritten header: {settings}")
    assert settings["temp"] == -40 and settings["vdd"] == 1.89
    assert settings["vddq_tx"] == 0.5 and settings["vddq_rx"] == 0.525
    assert settings["process"] == "tt" and settings["corner"] == "tt"
    assert ".include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice" in text
    assert characterise.rewrite_header(HEADER) == HEADER


@pytest.mark.parametrize("line", [".temp 27", ".param vdd=1.8", ".param vddq_tx=0.5", ".param vddq_rx=0.5"])
def test_rewrite_header_refuses_a_header_without_a_line(line):
    with pytest.raises(CharacteriseError, match="lines, expected one"):
        characterise.rewrite_header(HEADER.replace(line + "\n", ""), temp=125)


def test_header_settings_refuses_a_garbled_value():
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.header_settings(HEADER.replace("vdd=1.8", "vdd=high"))


# Inputs

SETTINGS = {"corner": "tt", "temp": 27, "vdd": 1.8, "vddq_tx": 0.5, "vddq_rx": 0.5}


def netlist(tmp_path, cells=characterise.CELLS):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


def test_missing_header_fails_cleanly(tmp_path):
    with pytest.raises(CharacteriseError, match="is not a file"):
        characterise.characterise(tmp_path / "none.spice", netlist(tmp_path), tmp_path / "run", SETTINGS)


def test_garbled_header_fails_cleanly(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("this is not a header\n")
    with pytest.raises(CharacteriseError, match="kit models"):
        characterise.characterise(header, netlist(tmp_path), tmp_path / "run", SETTINGS)
    header.write_text(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(CharacteriseError, match="temp lines"):
        characterise.characterise(header, netlist(tmp_path), tmp_path / "run", SETTINGS)


def test_netlist_without_a_cell_fails_cleanly(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    cells = [cell for cell in characterise.CELLS if cell != "preamp"]
    with pytest.raises(CharacteriseError, match="no subcircuit preamp"):
        characterise.characterise(header, netlist(tmp_path, cells), tmp_path / "run", SETTINGS)
    with pytest.raises(CharacteriseError, match="is not a file"):
        characterise.characterise(header, tmp_path / "none.spice", tmp_path / "run", SETTINGS)


def test_settings_without_a_supply_fail_cleanly(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    settings = {key: value for key, value in SETTINGS.items() if key != "vddq_rx"}
    with pytest.raises(CharacteriseError, match="lack vddq_rx"):
        characterise.characterise(header, netlist(tmp_path), tmp_path / "run", settings)


def test_command_line_reports_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "characterise.py"), "--header", str(header),
                             "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")],
                            capture_output=True, text=True)
    print(f"command line: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "characterise: the netlist" in result.stderr and "is not a file" in result.stderr


def test_bit_order_follows_the_table(tmp_path):
    path = tmp_path / "bit_order.csv"
    rows = ["bit,serialiser_input,slicer,deserialiser_output"] + [
        f"{bit},d{7 - bit},even,q0" for bit in range(8)]
    path.write_text("\n".join(rows) + "\n")
    assert characterise.bit_order(path) == [f"d{7 - bit}" for bit in range(8)]
    assert characterise.bit_order(tmp_path / "none.csv") == [f"d{bit}" for bit in range(8)]
    path.write_text("\n".join(rows[:-1] + ["7,d6,odd,q3"]) + "\n")
    with pytest.raises(CharacteriseError, match="once each"):
        characterise.bit_order(path)


# Params file

def full_params():
    return {
        "corner": "tt", "process": "tt", "temp_c": 27.0, "vdd_v": 1.8, "vddq_tx_v": 0.5, "vddq_rx_v": 0.5,
        "ui_ps": 500.0, "pulse_start_ps": 0.0, "pulse_step_ps": 10.0, "pulse_low_mv": 0.6,
        "pulse_mv": [float(value) for value in np.linspace(0, 180, 800)], "vmid_mv": 103.8,
        "clock_pad_ps": 620.0, "clock_duty": 0.5, "clock_rx_ps": 190.0,
        "deskew_codes": [0.0, 64.0, 126.0], "deskew_sclk_ps": [1250.0, 2050.0, 2815.0],
        "deskew_sclk_b_ps": [1750.0, 2550.0, 3315.0], "replica_codes": [0.0, 126.0],
        "replica_ps": [2404.0, 5531.0], "front_end_ps": 150.0, "div4_ps": 250.0, "preamp_gain": 6.06,
        "preamp_bandwidth_ghz": 1.62, "preamp_offset_mv": [62.7 - 0.98 * code for code in range(128)],
        "preamp_noise_uv": 170.0, "vref_mv": 125.0, "vref_step_mv": 3.0,
    }


def test_params_round_trip(tmp_path):
    params = full_params()
    path = characterise.write_params(tmp_path / "params.txt", params, ["a comment"])
    back = characterise.read_params(path)
    print(f"params round trip: {len(back)} keys")
    assert set(back) == set(characterise.KEYS)
    for key, value in params.items():
        if isinstance(value, str):
            assert back[key] == value
        else:
            assert np.allclose(back[key], value, rtol=1e-5), key


def test_params_refuse_an_unknown_or_missing_key(tmp_path):
    path = characterise.write_params(tmp_path / "params.txt", full_params())
    text = path.read_text()
    path.write_text(text + "slicer_gain 3\n")
    with pytest.raises(CharacteriseError, match="unknown key 'slicer_gain'"):
        characterise.read_params(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("vmid_mv")) + "\n")
    with pytest.raises(CharacteriseError, match="missing vmid_mv"):
        characterise.read_params(path)
    with pytest.raises(CharacteriseError, match="lack"):
        characterise.write_params(tmp_path / "other.txt", {k: v for k, v in full_params().items() if k != "ui_ps"})


def test_params_refuse_garbled_values(tmp_path):
    path = characterise.write_params(tmp_path / "params.txt", full_params())
    text = path.read_text()
    path.write_text(text.replace("front_end_ps 150", "front_end_ps fast"))
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.read_params(path)
    path.write_text(text.replace("div4_ps 250", "div4_ps 250 260"))
    with pytest.raises(CharacteriseError, match="takes one value"):
        characterise.read_params(path)
    path.write_text(text + "vref_mv 125\n")
    with pytest.raises(CharacteriseError, match="given twice"):
        characterise.read_params(path)
    short = full_params()
    short["preamp_offset_mv"] = short["preamp_offset_mv"][:127]
    characterise.write_params(path, short)
    with pytest.raises(CharacteriseError, match="127 values, expected 128"):
        characterise.read_params(path)
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("real, table, expected", [(687, 1609, 78), (1530, 1609, -79), (609, 1609, 0)])
def test_clock_path_offset_folds_into_half_a_period(real, table, expected):
    offset = characterise.clock_path_offset(real, table)
    print(f"clock path offset: real {real} ps against table {table} ps gives {offset:+.0f} ps")
    assert offset == pytest.approx(expected)


def test_clock_path_offset_refuses_an_implausible_difference():
    with pytest.raises(characterise.CharacteriseError):
        characterise.clock_path_offset(1000, 1609)
