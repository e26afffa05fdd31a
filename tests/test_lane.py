"""Lane bench deck and inputs"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402

SETTINGS = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "folder": Path("."),
            "corner": "tt", "vdd": 1.8, "temp": 27.0, "vddq_tx": 0.5, "vddq_rx": 0.5}
TABLE = ROOT / "tables" / "bit_order.csv"


def instance(text, name):
    """Return the words of one instance with its continuation lines joined."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


@pytest.mark.parametrize("code", [0, 5, 127])
def test_deck_ties_the_deskew_enables_to_the_code(code):
    text = lane.deck(SETTINGS, measure.prbs7(48), (64, code), 0.125, 20e-9, ["v(rx_pad)"], "out.txt")
    words = instance(text, "xrx")
    enables = words[1 + words.index("fclk"): words.index("rst")]
    print(f"lane deck: code {code} ties {enables.count('rx_vdd')} enables high")
    assert len(enables) == 127
    assert enables.count("rx_vdd") == code and enables[:code] == ["rx_vdd"] * code


@pytest.mark.parametrize("trim, pins", [(64, ["rx_vdd", "0", "0", "0", "0", "0", "0"]),
                                        (5, ["0", "0", "0", "0", "rx_vdd", "0", "rx_vdd"])])
def test_deck_sets_the_trim_code_and_mission_mode(trim, pins):
    text = lane.deck(SETTINGS, measure.prbs7(48), (trim, 40), 0.125, 20e-9, ["v(rx_pad)"], "out.txt")
    words = instance(text, "xrx")
    print(f"lane deck: trim code {trim} ties trim6 to trim0 to {words[9:16]}")
    assert words[6:9] == ["0", "0", "0"], "cal, swap and refsel must be low"
    assert words[9:16] == pins
    assert ".ic v(vmid)=0.125 v(xclock_rx.xfilter.middle)=0.125" in text
    assert "v_vmid_hold vmid_hold 0 0.125" in text


def test_deck_holds_vmid_until_the_reset_ends():
    text = lane.deck(SETTINGS, measure.prbs7(48), (64, 40), 0.125, 20e-9, ["v(rx_pad)"], "out.txt")
    control = next(line for line in text.splitlines() if line.startswith("v_vmid_hold_control"))
    points = [float(word) for word in control.split("pwl(", 1)[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    print(f"vmid hold control: {list(zip(times, levels))}")
    assert levels[0] == 1 and levels[-1] == 0
    assert times[-1] == pytest.approx(lane.RESET_END) and times[-2] < times[-1]


@pytest.mark.parametrize("codes", [(128, 40), (64, 128), (-1, 40)])
def test_deck_refuses_codes_out_of_range(codes):
    with pytest.raises(lane.LaneError):
        lane.deck(SETTINGS, measure.prbs7(48), codes, 0.125, 20e-9, ["v(rx_pad)"], "out.txt")


def test_deck_has_no_behavioural_element():
    text = lane.deck(SETTINGS, measure.prbs7(48), (64, 64), 0.125, 20e-9, ["v(rx_pad)"], "out.txt")
    body = text[:text.index(".control")]
    elements = [line.split()[0].lower() for line in body.splitlines()[1:]
                if line and not line.startswith(("*", ".", "+"))]
    kinds = {name[0] for name in elements}
    print(f"lane deck: element kinds {sorted(kinds)}")

    # Allow only the switch that holds vmid through reset, which opens for good when the reset ends
    assert kinds <= {"v", "r", "c", "x", "s"}
    assert [name for name in elements if name.startswith("s")] == ["s_vmid_hold"]


def test_data_source_changes_mid_word():
    bits = np.array([1, 0, 1])
    text = lane.data_source("d0", bits, 1.8)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = values[0::2], values[1::2]
    print(f"lane data source: {list(zip(times, levels))}")

    # The first word holds until 2 ns, the next until 6 ns, each change 40 ps long
    assert levels[0] == 1.8
    assert times[1:5] == pytest.approx([2e-9, 2.04e-9, 6e-9, 6.04e-9])
    assert levels[1:5] == [1.8, 0.0, 0.0, 1.8]


def source_levels(text, name, words):
    """Return the level of one data source in each word, sampled mid-word."""
    line = next(line for line in text.splitlines() if line.startswith(f"v_{name} "))
    values = [float(word) for word in line.split("pwl(")[1].split(")")[0].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    moments = 2e-9 + lane.WORD * np.arange(words) - lane.WORD / 2
    return (np.interp(np.maximum(moments, 0), times, levels) > 0.9).astype(int)


def serialise(text, words):
    """Send the words of the deck's sources the way the serialiser does, d0 first."""
    return np.column_stack([source_levels(text, f"d{index}", words) for index in range(8)]).reshape(-1)


def deserialise(stream):
    """Fill both deserialisers the way the circuits do: odd slicer first, q0 oldest."""
    chunks = np.asarray(stream).reshape(-1, 8)
    return {"odd": chunks[:, 0::2], "even": chunks[:, 1::2]}


def swapped_table(tmp_path, first, second, columns):
    lines = TABLE.read_text().splitlines()
    rows = [line.split(",") for line in lines[1:]]
    for column in columns:
        rows[first][column], rows[second][column] = rows[second][column], rows[first][column]
    path = tmp_path / "bit_order.csv"
    path.write_text("\n".join([lines[0]] + [",".join(row) for row in rows]) + "\n")
    return path


def test_bit_order_round_trip_through_the_circuits():
    serialiser, order = lane.bit_order()
    bits = measure.prbs7(256)
    text = lane.deck(SETTINGS, bits, (64, 40), 0.125, 20e-9, ["v(rx_pad)"], "out.txt", serialiser)
    sent = serialise(text, 32)
    print(f"bit order: serialiser sends {sent[:16].tolist()}")
    assert sent.size == bits.size
    assert sent.tolist() == bits[: sent.size].tolist()
    received = lane.decode(deserialise(sent), order)
    assert received.tolist() == sent.tolist()


@pytest.mark.parametrize("first, second", [(0, 1), (2, 5), (6, 7)])
@pytest.mark.parametrize("side, columns", [("serialiser", (1,)), ("deserialiser", (2, 3))])
def test_bit_order_with_two_bits_swapped_breaks_the_round_trip(tmp_path, first, second, side, columns):
    serialiser, order = lane.bit_order(swapped_table(tmp_path, first, second, columns))
    bits = measure.prbs7(256)
    text = lane.deck(SETTINGS, bits, (64, 40), 0.125, 20e-9, ["v(rx_pad)"], "out.txt", serialiser)
    sent = serialise(text, 32)
    received = lane.decode(deserialise(sent), order)
    print(f"bit order with the {side} of bits {first} and {second} swapped: "
          f"{np.count_nonzero(received != bits[:sent.size])} of {sent.size} bits wrong")
    assert received.tolist() != bits[: sent.size].tolist()


def test_bit_order_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "bit_order.csv"
    path.write_text(TABLE.read_text().replace("d3", "d9"))
    with pytest.raises(lane.LaneError):
        lane.bit_order(path)
    with pytest.raises(lane.LaneError):
        lane.bit_order(tmp_path / "none.csv")


def test_decode_refuses_words_of_the_wrong_width():
    with pytest.raises(lane.LaneError):
        lane.decode({"even": np.zeros((3, 4), int), "odd": np.zeros((3, 3), int)}, lane.bit_order()[1])


def test_bench_refuses_to_run_without_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    print(f"lane bench without signoff: {result.stderr.strip()}")
    assert result.returncode == 1 and "missing SIGNOFF_HEADER" in result.stderr


def run_bench(folder, header):
    """Run the lane bench with signoff's variables pointing at a header and an empty cell netlist."""
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_VDDQ_TX="0.5", SIGNOFF_VDDQ_RX="0.5")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], cwd=folder,
                          env=environment, capture_output=True, text=True)


def test_bench_refuses_a_missing_header(tmp_path):
    result = run_bench(tmp_path, tmp_path / "none.spice")
    print(f"lane bench with a missing header: {result.stderr.strip()}")
    assert result.returncode == 1 and "SIGNOFF_HEADER names no file" in result.stderr


def test_bench_refuses_a_header_without_kit_models(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n.temp 27\n.param vdd=1.8 vddq_tx=0.5 vddq_rx=0.5\n")
    result = run_bench(tmp_path, header)
    print(f"lane bench with no kit models: {result.stderr.strip()}")
    assert result.returncode == 1 and "includes no kit models" in result.stderr
    assert "errors =" not in result.stdout


def vmid_wave(settle_mv, ripple_mv, stop=101e-9):
    """Return vmid with a settling step, a ripple that repeats with the PRBS7 bits and 1 GHz clock ripple."""
    time = np.arange(0, stop, 5e-12)
    bits = np.array(measure.prbs7(lane.PRBS_PERIOD))
    index = (np.floor(time / lane.UI).astype(int)) % lane.PRBS_PERIOD
    pattern = (bits[index] - 0.5) * ripple_mv
    clock = 0.3 * np.sin(2 * np.pi * time / lane.CLOCK_PERIOD)
    settling = settle_mv * np.exp(-time / 10e-9)
    return time, (100 + pattern + clock + settling) * 1e-3


def test_vmid_settling_ignores_the_ripple_that_repeats_with_the_pattern():
    time, vmid = vmid_wave(0.0, 4.0)
    start, end, ripple = lane.vmid_figures(time, vmid, 101e-9)
    print(f"vmid figures: start {start * 1e3:.3f} mV, end {end * 1e3:.3f} mV, ripple {ripple * 1e3:.3f} mV")
    assert abs(end - start) < 0.02e-3
    # Whole-period means of the +-2 mV pattern swing from -2 to +2 mV
    assert 3.8e-3 < ripple < 4.2e-3


def test_vmid_settling_sees_a_start_away_from_the_mean():
    # A 10 mV step with 10 ns decay leaves 4.52 mV averaged over 6 to 10 ns and nothing later
    time, vmid = vmid_wave(10.0, 4.0)
    start, end, _ = lane.vmid_figures(time, vmid, 101e-9)
    moved = (start - end) * 1e3
    print(f"vmid figures: moved {moved:.3f} mV")
    assert 4.3 < moved < 4.8
    time, vmid = vmid_wave(-10.0, 4.0)
    start, end, _ = lane.vmid_figures(time, vmid, 101e-9)
    assert -4.8 < (start - end) * 1e3 < -4.3


def test_vmid_figures_refuse_a_run_too_short_for_one_pattern_period():
    time, vmid = vmid_wave(0.0, 4.0, stop=60e-9)
    with pytest.raises(lane.LaneError, match="before the second vmid window"):
        lane.vmid_figures(time, vmid, 60e-9)


def test_vmid_figures_refuse_a_window_without_samples():
    time = np.array([0.0, 1e-9, 200e-9])
    with pytest.raises(lane.LaneError, match="no samples"):
        lane.vmid_figures(time, np.full(3, 0.1), 101e-9)
