"""Package channel tests"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "channel"))
import gen_package as package  # noqa: E402


@pytest.fixture(scope="module")
def model():
    return package.build_model()


def variant_netlist(model, folder, **changes):
    """Write the netlist of a package that differs from the committed one in the given parameters."""
    changed = replace(model.package, **changes)
    if "loss_db" in changes:
        variant = package.build_model(changed)
    else:
        variant = replace(model, package=changed)
    path = folder / "package.spice"
    path.write_text(package.netlist_text(variant))
    return path


def test_netlist_is_current(model, tmp_path):
    print("channel: comparing the committed netlist with a fresh one", flush=True)
    assert package.stale_lines(package.NETLIST, package.netlist_text(model)) == []

    # Catch a single hand edit
    edited = tmp_path / "package.spice"
    edited.write_text(package.NETLIST.read_text().replace("td=1.34e-11", "td=1.35e-11", 1))
    assert package.stale_lines(edited, package.netlist_text(model))


def test_insertion_loss(model):
    print("channel: ngspice AC of the netlist between 50 ohm ports", flush=True)
    frequency, _, s21 = package.ac_response(package.NETLIST)
    loss = package.insertion_loss_db(s21)
    at_1ghz = np.argmin(np.abs(frequency - 1e9))
    assert abs(frequency[at_1ghz] - 1e9) < 1e3
    print(f"channel: {loss[at_1ghz]:.3f} dB at 1 GHz", flush=True)
    assert loss[at_1ghz] == pytest.approx(4.0, abs=0.15)

    # Check the rise from 100 MHz to 2 GHz
    band = (frequency >= 100e6) & (frequency <= 2e9)
    assert band.sum() > 50
    assert np.all(np.diff(loss[band]) > 0)

    # Check the netlist against the continuous line across the sweep
    continuous = package.continuous_s21(model, frequency)
    assert np.max(np.abs(s21 - continuous)[frequency <= 4e9]) < 0.01


def test_resistance_solved_on_the_netlist(model):
    print("channel: the generator's ladder must be the netlist and lose 4.00 dB at 1 GHz", flush=True)
    frequency, s11, s21 = package.ac_response(package.NETLIST)
    ladder = package.s_parameters(package.ladder_abcd(model, frequency))
    error = max(np.max(np.abs(s21 - ladder[:, 1, 0])), np.max(np.abs(s11 - ladder[:, 0, 0])))
    at_1ghz = np.argmin(np.abs(frequency - 1e9))
    loss = package.insertion_loss_db(s21[at_1ghz])
    print(f"channel: ladder against ngspice AC within {error:.1e}, {loss:.4f} dB at 1 GHz", flush=True)
    assert error < 1e-4
    assert package.ladder_loss(model) == pytest.approx(4.0, abs=1e-6)
    assert loss == pytest.approx(4.0, abs=1e-3)

    # Check the header against the solved resistance
    header = f"* DC resistance   {model.resistance * model.package.length:.3f} ohm"
    assert header in package.NETLIST.read_text()


def t_line_delays(text):
    """Delays of every T line element in a netlist's text."""
    delays = []
    for line in text.lower().splitlines():
        if line.startswith("t"):
            fields = [field for field in line.split() if field.startswith("td=")]
            assert len(fields) == 1, line
            delays.append(float(fields[0][3:]))
    return delays


def test_t_lines_hold_13_ps(model):
    print("channel: every T line must hold at least 13 ps, so that none caps the time step", flush=True)
    delays = t_line_delays(package.netlist_text(model))
    print(f"channel: {len(delays)} T line definitions, shortest {min(delays) * 1e12:.2f} ps", flush=True)
    assert delays
    assert min(delays) >= 13e-12
    assert t_line_delays(package.NETLIST.read_text()) == delays

    # Check that the trace's sections still carry its whole delay
    sections = package.NETLIST.read_text().count(" vss package_section\n")
    assert sections == model.package.sections
    assert sections * delays[0] == pytest.approx(model.package.delay, rel=1e-6)

    # Catch the short lines of a 12-section trace
    fine = replace(model, package=replace(model.package, sections=12))
    assert min(t_line_delays(package.netlist_text(fine))) < 13e-12


def test_reference_pulse_of_a_matched_lossless_line(model):
    print("channel: IFFT of a matched lossless line returns half the source pulse", flush=True)
    lossless = replace(model.package, loss_tangent=0.0, via_impedance=50.0)
    ideal = replace(model, package=lossless, resistance=0.0, line_resistance=0.0)
    time, response = package.reference_pulse(ideal)
    expected = package.pulse_wave(time) / 2
    assert np.max(np.abs(response - expected)) < 2e-3
    assert response.max() == pytest.approx(0.5, abs=2e-3)


def test_pulse_matches_continuous_line(model):
    print("channel: ngspice pulse against the IFFT of the continuous-line S21", flush=True)
    result = package.compare_pulse(package.NETLIST, model)
    print(f"channel: peak {result['spice_peak']:.4f} V against {result['peak']:.4f} V, "
          f"peak error {result['peak_error']:.3%}, RMS error {result['rms_error']:.3%}", flush=True)
    assert 0.2 < result["peak"] < 0.5
    assert result["peak_error"] <= 0.03
    assert result["rms_error"] <= 0.03


def test_pulse_comparison_catches_a_wrong_loss(model, tmp_path):
    print("channel: a 3 dB package must fail the 4 dB pulse comparison", flush=True)
    wrong = variant_netlist(model, tmp_path, loss_db=3.0)
    result = package.compare_pulse(wrong, model)
    print(f"channel: peak error {result['peak_error']:.3%}, RMS error {result['rms_error']:.3%}", flush=True)
    assert result["peak_error"] > 0.03


def test_via_shows_at_near_end(model, tmp_path):
    print("channel: near-end reflection with the 40 ohm via and with a plain 50 ohm section", flush=True)
    plain = variant_netlist(model, tmp_path, via_impedance=50.0)
    frequency, with_via, _ = package.ac_response(package.NETLIST, 100e6, 10e9, 20)
    _, without_via, _ = package.ac_response(plain, 100e6, 10e9, 20)
    difference = np.abs(with_via - without_via)

    # Predict the same difference from the continuous line
    via_abcd = package.continuous_abcd(model.package, model.line_resistance, frequency)
    plain_abcd = package.continuous_abcd(replace(model.package, via_impedance=50.0), model.line_resistance,
                                         frequency)
    predicted = np.abs(package.s_parameters(via_abcd)[:, 0, 0] - package.s_parameters(plain_abcd)[:, 0, 0])
    largest = np.argmax(difference)
    print(f"channel: S11 moves by up to {difference[largest]:.4f} at {frequency[largest] / 1e9:.2f} GHz, "
          f"continuous line {predicted[largest]:.4f}", flush=True)
    assert difference[largest] > 1e-3
    assert difference[largest] == pytest.approx(predicted[largest], rel=0.1)


def test_touchstone_output(model, tmp_path):
    print("channel: continuous-line S-parameters through a Touchstone file", flush=True)
    frequency = np.linspace(0, 4e9, 401)
    package.continuous_network(model, frequency).write_touchstone(str(tmp_path / "package"), skrf_comment=False)
    network = skrf.Network(str(tmp_path / "package.s2p"))
    at_1ghz = np.argmin(np.abs(network.f - 1e9))
    assert package.insertion_loss_db(network.s[at_1ghz, 1, 0]) == pytest.approx(4.0, abs=1e-3)


def test_missing_netlist_raises(model, tmp_path):
    print("channel: a missing netlist must raise", flush=True)
    with pytest.raises(FileNotFoundError):
        package.compare_pulse(tmp_path / "absent.spice", model)


def test_truncated_netlist_raises(model, tmp_path):
    print("channel: a truncated netlist must raise", flush=True)
    lines = package.NETLIST.read_text().splitlines(True)
    truncated = tmp_path / "package.spice"
    truncated.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(ValueError):
        package.compare_pulse(truncated, model)


@pytest.mark.parametrize("original, garbled", [
    ("rel=10", "rel=10 width=ten"),
    ("rskin3 s3 s4", "rskin3 s3"),
    ("n3 vss package_section", "n3 vss package_sektion"),
])
def test_garbled_element_raises(model, tmp_path, original, garbled):
    print(f"channel: a netlist with '{garbled.strip()}' must raise", flush=True)
    text = package.NETLIST.read_text()
    assert original in text
    path = tmp_path / "package.spice"
    path.write_text(text.replace(original, garbled, 1))
    with pytest.raises(RuntimeError):
        package.compare_pulse(path, model)


def test_binary_junk_raises(model, tmp_path):
    print("channel: a netlist of random bytes must raise", flush=True)
    junk = tmp_path / "package.spice"
    junk.write_bytes(np.random.default_rng(7).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    with pytest.raises(ValueError):
        package.compare_pulse(junk, model)
