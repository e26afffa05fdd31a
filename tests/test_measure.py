"""Lane measurement tests"""

import math
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 500e-12
DELAY = 137e-12
AMPLITUDE = 0.2


def nrz(bits, edge, levels=None, shifts=None):
    """Return the knots of a trapezoid NRZ waveform whose edges are centred on k*UI + DELAY."""
    levels = AMPLITUDE * np.asarray(bits, dtype=float) if levels is None else levels
    shifts = np.zeros(len(bits)) if shifts is None else shifts
    times, values = [DELAY - UI], [levels[0]]
    for k in range(1, len(bits)):
        boundary = DELAY + k * UI + shifts[k]
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[k - 1], levels[k]]
    times.append(DELAY + len(bits) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def edges_of(bits, before, after):
    return [k for k in range(1, len(bits)) if bits[k - 1] == before and bits[k] == after]


def write_table(path, header, rows):
    lines = [" ".join(f"{name:<16}" for name in header)]
    lines += [" ".join(f"{value:<16}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# PRBS7

def test_prbs7_period_and_balance():
    bits = measure.prbs7(3 * 127)
    period = bits[:127]
    print(f"prbs7: {int(period.sum())} ones in 127 bits")
    assert np.array_equal(bits[127:254], period) and np.array_equal(bits[254:], period)
    assert all(not np.array_equal(np.roll(period, shift), period) for shift in range(1, 127))
    assert int(period.sum()) == 64 and int((period == 0).sum()) == 63


def test_prbs7_recurrence_and_start():
    bits = measure.prbs7(300)
    assert list(bits[:14]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    runs = "".join(map(str, np.tile(bits[:127], 2)))
    assert "0" * 6 in runs and "0" * 7 not in runs and "1" * 7 in runs and "1" * 8 not in runs


def test_prbs7_rejects_bad_arguments():
    with pytest.raises(MeasureError, match="zero"):
        measure.prbs7(10, seed=0)
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=0x80)
    with pytest.raises(MeasureError):
        measure.prbs7(-1)
    with pytest.raises(MeasureError):
        measure.prbs7(2.5)


# Bit compare

def delayed(sent, latency, filler=0):
    return np.concatenate((np.full(latency, filler, dtype=np.int8), sent[:len(sent) - latency]))


def test_compare_delayed_stream_has_no_errors():
    sent = measure.prbs7(200)
    result = measure.compare_bits(delayed(sent, 5), sent)
    print(f"compare: {result}")
    assert result.errors == 0 and result.latency == 5 and result.passed
    assert result.compared >= 127

    # Lock 16 predictions after the first checkable bit 12, then compare bits 28 to 199
    assert result.lock_index == 27 and result.compared == 172


def test_compare_skips_filler_that_fits_the_recurrence():
    sent = measure.prbs7(200)
    result = measure.compare_bits(delayed(sent, 5, filler=1), sent)
    print(f"compare: {result}")
    assert result.errors == 0 and result.latency == 5 and result.compared >= 127


def test_compare_reports_the_smallest_latency():
    sent = measure.prbs7(400)
    noise = np.random.default_rng(11).integers(0, 2, 150).astype(np.int8)
    received = np.concatenate((noise, sent[:250]))
    result = measure.compare_bits(received, sent)
    print(f"compare: {result}")

    # Locked windows repeat every 127 bits, so a latency of 150 reads as 23
    assert result.latency == 23 and result.errors == 0 and result.compared > 127
    assert result.lock_index > 150


def test_compare_counts_one_flipped_bit():
    sent = measure.prbs7(200)
    received = delayed(sent, 5)
    received[100] ^= 1
    result = measure.compare_bits(received, sent)
    print(f"compare: {result}")
    assert result.errors == 1 and result.checker_errors == 3 and not result.passed


def test_compare_counts_a_bit_slip():
    sent = measure.prbs7(300)
    received = np.delete(delayed(sent, 5), 150)
    result = measure.compare_bits(received, sent)
    print(f"compare: {result}")
    assert result.latency == 5 and result.errors > 40


def test_compare_all_zero_stream_never_locks():
    sent = measure.prbs7(200)
    result = measure.compare_bits(np.zeros(200, dtype=np.int8), sent)
    print(f"compare: {result}")
    assert result.compared == 0 and result.errors == 200 and result.lock_index is None and result.reason


def test_compare_inverted_stream_never_passes():
    sent = measure.prbs7(200)
    result = measure.compare_bits(1 - delayed(sent, 5), sent)
    print(f"compare: {result}")
    assert result.compared == 0 and result.errors == 200 and not result.passed and result.reason


def test_compare_latency_beyond_limit_fails():
    sent = measure.prbs7(200)
    result = measure.compare_bits(delayed(sent, 5), sent, max_latency=4)
    print(f"compare: {result}")
    assert result.compared == 0 and result.errors == 200 and "within 4" in result.reason
    assert measure.compare_bits(delayed(sent, 5), sent, max_latency=5).latency == 5


def test_compare_rejects_bad_streams():
    sent = measure.prbs7(50)
    with pytest.raises(MeasureError):
        measure.compare_bits([], sent)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent * 2, sent)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, sent, lock_bits=0)


# Interleave

def test_interleave_orders():
    even = np.array([[1, 1, 0, 0], [1, 0, 1, 0]])
    odd = np.array([[0, 0, 1, 0], [1, 1, 1, 1]])
    assert list(measure.interleave(even, odd)) == [1, 0, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 1]
    assert list(measure.interleave(even, odd, even_first=False)) == [0, 1, 0, 1, 1, 0, 0, 0,
                                                                     1, 1, 1, 0, 1, 1, 1, 0]
    with pytest.raises(MeasureError):
        measure.interleave(even, odd[:1])
    with pytest.raises(MeasureError):
        measure.interleave(even.ravel(), odd.ravel())


def test_interleave_round_trip_through_compare():
    sent = measure.prbs7(256)
    words = sent.reshape(-1, 8)
    received = measure.interleave(words[:, 0::2], words[:, 1::2])
    result = measure.compare_bits(received, sent)
    assert np.array_equal(received, sent) and result.errors == 0 and result.latency == 0


# Crossings and sampling

def triangle():
    """Return a 1 V triangle with peaks at 1 and 3 ns, sampled unevenly."""
    generator = np.random.default_rng(7)
    vertices = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    time = np.unique(np.concatenate((vertices, generator.uniform(0, 4e-9, 60))))
    return time, np.interp(time, vertices, [0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_rise_and_fall():
    time, voltage = triangle()
    rising = measure.crossings(time, voltage, 0.25, "rise")
    falling = measure.crossings(time, voltage, 0.25, "fall")
    print(f"crossings: rise {rising * 1e9} ns, fall {falling * 1e9} ns")
    assert np.allclose(rising, [0.25e-9, 2.25e-9], rtol=0, atol=1e-15)
    assert np.allclose(falling, [1.75e-9, 3.75e-9], rtol=0, atol=1e-15)
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings(time, voltage, 0.25, "both")
    with pytest.raises(MeasureError):
        measure.crossings(time, voltage[:-1], 0.25)


def test_sample_words():
    vdd = 1.8
    edge = 40e-12
    time = np.arange(0, 9.5e-9, 5e-12)

    # Clock rises at 1, 5 and 9 ns, so with 1 ns of delay the third sample falls beyond the data
    clock_knots = [0, 1e-9 - edge / 2, 1e-9 + edge / 2, 3e-9, 3e-9 + edge, 5e-9 - edge / 2, 5e-9 + edge / 2,
                   7e-9, 7e-9 + edge, 9e-9 - edge / 2, 9e-9 + edge / 2, 11e-9]
    clock_levels = [0, 0, vdd, vdd, 0, 0, vdd, vdd, 0, 0, vdd, vdd]
    clock_wave = np.interp(time, clock_knots, clock_levels)

    # Change every output at 4.5 ns, between the samples at 2 and 6 ns
    words = np.array([[1, 0, 1, 1], [0, 1, 1, 0]])
    outputs = [np.interp(time, [0, 4.5e-9 - edge, 4.5e-9 + edge, 11e-9], vdd * np.repeat(column, 2))
               for column in words.T]
    sampled = measure.sample_words(time, clock_wave, outputs, vdd / 2, 1e-9)
    print(f"sample_words: {sampled.tolist()}")
    assert np.array_equal(sampled, words)
    with pytest.raises(MeasureError, match="never rises"):
        measure.sample_words(time, np.zeros_like(time), outputs, vdd / 2, 1e-9)
    with pytest.raises(MeasureError):
        measure.sample_words(time, clock_wave, [], vdd / 2, 1e-9)
    with pytest.raises(MeasureError):
        measure.sample_words(time, clock_wave, [outputs[0][:-1]], vdd / 2, 1e-9)


# Eye

def test_eye_ideal_trapezoid():
    bits = measure.prbs7(250)
    time, voltage = nrz(bits, 50e-12)
    eye = measure.eye_opening(time, voltage, bits, UI, 0.0, 1.5e-9)
    print(f"eye: {eye}")
    assert abs(eye.height - AMPLITUDE) < 1e-3
    assert abs(eye.centre - (DELAY + UI / 2)) < 2e-12
    assert abs(eye.threshold - AMPLITUDE / 2) < 1e-3

    # Every edge crosses mid-level at k*UI + DELAY, so the inner eye is open for one whole UI
    assert abs(eye.width_ui - 1.0) < 0.01 and not eye.at_range_end
    assert abs(eye.middle - (DELAY + UI / 2)) < 2e-12


@pytest.mark.parametrize("order", [(0.03, 0.01), (0.01, 0.03)])
def test_eye_takes_the_lowest_one(order):
    bits = measure.prbs7(250)
    ones = np.flatnonzero(bits == 1)
    levels = AMPLITUDE * bits.astype(float)
    levels[ones[10]] -= order[0]
    levels[ones[60]] -= order[1]
    eye = measure.eye_opening(*nrz(bits, 50e-12, levels=levels), bits, UI, 0.0, 1.5e-9)
    print(f"eye with ones lowered by {order}: {eye}")
    assert abs(eye.height - 0.17) < 1e-3
    assert abs(eye.threshold - 0.085) < 1e-3
    assert abs(eye.centre - (DELAY + UI / 2)) < 2e-12


@pytest.mark.parametrize("order", [(0.03, 0.01), (0.01, 0.03)])
def test_eye_takes_the_highest_zero(order):
    bits = measure.prbs7(250)
    zeros = np.flatnonzero(bits == 0)
    levels = AMPLITUDE * bits.astype(float)
    levels[zeros[10]] += order[0]
    levels[zeros[60]] += order[1]
    eye = measure.eye_opening(*nrz(bits, 50e-12, levels=levels), bits, UI, 0.0, 1.5e-9)
    print(f"eye with zeros raised by {order}: {eye}")
    assert abs(eye.height - 0.17) < 1e-3
    assert abs(eye.threshold - 0.115) < 1e-3


@pytest.mark.parametrize("first", ["late rise", "early fall"])
def test_eye_width_takes_the_worst_edges(first):
    bits = measure.prbs7(250)
    rises, falls = edges_of(bits, 0, 1), edges_of(bits, 1, 0)
    early, late = (falls[40], rises[5]) if first == "late rise" else (falls[5], rises[40])
    assert (late < early) == (first == "late rise")

    # Use 200 ps edges so the shifted crossings have slope on both sides
    time, voltage = nrz(bits, 200e-12)
    assert abs(measure.eye_opening(time, voltage, bits, UI, 0.0, 1.5e-9).width_ui - 1.0) < 0.01

    # Move one rise 150 ps late, which closes the left side to 75 ps
    shifts = np.zeros(len(bits))
    shifts[late] = 150e-12
    eye = measure.eye_opening(*nrz(bits, 200e-12, shifts=shifts), bits, UI, 0.0, 1.5e-9)
    print(f"eye with a late rise: {eye}")
    assert abs(eye.width_ui - 0.85) < 0.01
    assert abs(eye.middle - (DELAY + UI / 2 + 37.5e-12)) < 3e-12

    # Move one fall 100 ps early too, which closes the right side to 450 ps
    shifts[early] = -100e-12
    eye = measure.eye_opening(*nrz(bits, 200e-12, shifts=shifts), bits, UI, 0.0, 1.5e-9)
    print(f"eye with a late rise and an early fall ({first} first): {eye}")
    assert abs(eye.width_ui - 0.75) < 0.01
    assert abs(eye.middle - (DELAY + 262.5e-12)) < 3e-12
    assert abs(eye.height - AMPLITUDE) < 1e-3


def test_locate_eye_matches_a_direct_fine_search():
    bits = measure.prbs7(250)
    time, voltage = nrz(bits, 50e-12)
    found = measure.locate_eye(time, voltage, bits, UI, 1.5e-9)
    coarse = measure.eye_opening(time, voltage, bits, UI, 0.0, 1.5e-9, step=10e-12)
    direct = measure.eye_opening(time, voltage, bits, UI, coarse.centre - UI, coarse.centre + UI)
    print(f"locate_eye: {found}")
    assert abs(found.height - AMPLITUDE) < 1e-3 and abs(found.middle - (DELAY + UI / 2)) < 2e-12
    assert found == direct
    with pytest.raises(MeasureError):
        measure.locate_eye(time, voltage, np.zeros_like(bits), UI, 1.5e-9)


def test_eye_closed_reports_negative_height():
    bits = measure.prbs7(250)
    time, voltage = nrz(bits, 50e-12)
    eye = measure.eye_opening(time, voltage, 1 - bits, UI, 0.0, 1.5e-9)
    print(f"eye against inverted bits: {eye}")
    assert eye.height < -0.1 and eye.width_ui == 0.0


def test_eye_speed():
    bits = measure.prbs7(250)
    time, voltage = nrz(bits, 50e-12)
    started = clock.perf_counter()
    measure.eye_opening(time, voltage, bits, UI, 0.0, 1.5e-9, step=1e-12)
    seconds = clock.perf_counter() - started
    print(f"eye: 250 bits over 1.5 ns at 1 ps in {seconds:.3f} s")
    assert seconds < 2.0


def test_eye_rejects_bad_input():
    bits = measure.prbs7(250)
    time, voltage = nrz(bits, 50e-12)
    with pytest.raises(MeasureError, match="ones and zeros"):
        measure.eye_opening(time, voltage, np.ones(250, dtype=int), UI, 0.0, 1.5e-9)
    with pytest.raises(MeasureError, match="fewer than 16"):
        short = time < 6e-9
        measure.eye_opening(time[short], voltage[short], bits, UI, 0.0, 0.5e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.eye_opening(time, voltage, bits, UI, 1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.eye_opening(time, voltage, bits, UI, 0.0, 1e-9, step=0.0)


# Energy

def resistor_rail(time, volts=1.8, ohms=1000.0, sign=-1.0):
    return np.full(time.size, volts), np.full(time.size, sign * volts / ohms)


def uneven_time():
    generator = np.random.default_rng(3)
    return np.unique(np.concatenate(([0.0, 120e-9], generator.uniform(0, 120e-9, 500))))


def test_energy_of_a_resistor():
    time = uneven_time()
    expected = 1.8 ** 2 / 1000 * 100e-9 / 200 * 1e12
    total, split = measure.energy_pj_per_bit(time, {"vdd": resistor_rail(time)}, 7.3e-9, 107.3e-9, 200)
    print(f"energy: {total:.6f} pJ/bit, expected {expected:.6f}")
    assert math.isclose(total, 1.62, rel_tol=1e-9) and math.isclose(total, expected, rel_tol=1e-9)
    assert math.isclose(split["vdd"], expected, rel_tol=1e-9)


def test_energy_keeps_the_sign():
    time = uneven_time()
    result = measure.energy_pj_per_bit(time, {"vdd": resistor_rail(time, sign=1.0)}, 7.3e-9, 107.3e-9, 200)
    print(f"energy with the current reversed: {result.total:.6f} pJ/bit")
    assert math.isclose(result.total, -1.62, rel_tol=1e-9)


def test_energy_interpolates_the_window_ends():
    time = np.linspace(0, 100e-9, 11)
    slope = 1e5
    start, stop = 13e-9, 87e-9
    current = -slope * time
    expected = 1.8 * slope * (stop ** 2 - start ** 2) / 2 / 50 * 1e12
    total, _ = measure.energy_pj_per_bit(time, {"vdd": (np.full(11, 1.8), current)}, start, stop, 50)
    print(f"energy of a current ramp: {total:.6f} pJ/bit, expected {expected:.6f}")
    assert math.isclose(total, expected, rel_tol=1e-9)


@pytest.mark.parametrize("names", [("core", "io"), ("io", "core")])
def test_energy_of_two_rails(names):
    time = uneven_time()
    rails = {"core": resistor_rail(time), "io": resistor_rail(time, volts=0.5, ohms=50.0)}
    ordered = {name: rails[name] for name in names}
    total, split = measure.energy_pj_per_bit(time, ordered, 10e-9, 110e-9, 200)
    print(f"energy split in pJ/bit: {split}")
    assert math.isclose(split["core"], 1.62, rel_tol=1e-9)
    assert math.isclose(split["io"], 2.5, rel_tol=1e-9)
    assert math.isclose(total, 4.12, rel_tol=1e-9)


def test_energy_rejects_bad_input():
    time = uneven_time()
    rails = {"vdd": resistor_rail(time)}
    with pytest.raises(MeasureError, match="before stop"):
        measure.energy_pj_per_bit(time, rails, 50e-9, 50e-9, 10)
    with pytest.raises(MeasureError, match="outside"):
        measure.energy_pj_per_bit(time, rails, 10e-9, 130e-9, 10)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, rails, 10e-9, 20e-9, 0)
    with pytest.raises(MeasureError, match="samples"):
        measure.energy_pj_per_bit(time, {"vdd": (rails["vdd"][0], rails["vdd"][1][:-1])}, 10e-9, 20e-9, 10)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, {}, 10e-9, 20e-9, 10)


# Simulator output

RC_DECK = """rc step for wrdata
v1 in 0 pulse(0 1.8 1n 10p 10p 100n 200n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 20n
wrdata rc.txt v(in) v(out) i(v1)
quit
.endc
.end
"""


def test_read_wrdata_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "rc.cir").write_text(RC_DECK)
    print(f"ngspice: running rc.cir in {tmp_path}")
    run = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    wave = measure.read_wrdata(tmp_path / "rc.txt", ["v(in)", "V(OUT)", "i(v1)"])
    assert set(wave) == {"time", "v(in)", "V(OUT)", "i(v1)"}
    assert all(array.shape == wave["time"].shape for array in wave.values())
    assert wave["time"].size > 1000 and abs(wave["time"][-1] - 20e-9) < 1e-15
    assert abs(wave["v(in)"][-1] - 1.8) < 1e-9

    # Cross half the step one RC time times ln 2 after the middle of the input edge
    crossing = measure.crossings(wave["time"], wave["V(OUT)"], 0.9, "rise")
    expected = 1.005e-9 + 1e-9 * math.log(2)
    print(f"ngspice: v(out) crosses 0.9 V at {crossing[0] * 1e9:.4f} ns, expected {expected * 1e9:.4f}")
    assert crossing.size == 1 and abs(crossing[0] - expected) < 5e-12

    # Charge 1 pF to 1.8 V, drawing C*V^2 from the source, over 10 bits
    assert wave["i(v1)"].min() < -1e-3
    total, _ = measure.energy_pj_per_bit(wave["time"], {"v1": (wave["v(in)"], wave["i(v1)"])}, 0.0, 20e-9, 10)
    print(f"ngspice: charging energy {total:.4f} pJ/bit, expected 0.3240")
    assert abs(total - 0.324) < 0.003


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_wrdata_missing_vector(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "v(a)"], [[0, 0.1], [1e-12, 0.2]])
    assert list(measure.read_wrdata(path, ["v(a)"])["v(a)"]) == [0.1, 0.2]
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("case", ["short row", "long row", "word", "nan", "inf", "equal time", "falling time",
                                  "one row", "no header", "two time columns"])
def test_read_wrdata_rejects_garbled_files(tmp_path, case):
    header = ["time", "v(a)", "v(b)"]
    rows = [["0.0", "0.1", "0.2"], ["1e-12", "0.3", "0.4"], ["2e-12", "0.5", "0.6"]]
    if case == "short row":
        rows[1] = rows[1][:2]
    elif case == "long row":
        rows[1] = rows[1] + ["0.7"]
    elif case == "word":
        rows[1][1] = "0.3x"
    elif case == "nan":
        rows[2][2] = "nan"
    elif case == "inf":
        rows[2][1] = "-inf"
    elif case == "equal time":
        rows[2][0] = "1e-12"
    elif case == "falling time":
        rows[2][0] = "0.5e-12"
    elif case == "one row":
        rows = rows[:1]
    elif case == "no header":
        header = ["0.0", "0.0", "0.0"]
    elif case == "two time columns":
        header = ["time", "v(a)", "time"]
    path = write_table(tmp_path / "wave.txt", header, rows)
    with pytest.raises(MeasureError) as caught:
        measure.read_wrdata(path, ["v(a)"])
    print(f"read_wrdata, {case}: {caught.value}")
