"""Calibration window bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cal_window  # noqa: E402
import measure  # noqa: E402
from cal_window import CalWindowError  # noqa: E402

VDD = 1.8
STEP = 10e-12
RAMP = 40e-12
DECIDE = 300e-12
MISSING_VECTOR = ROOT / "tests" / "cases" / "cal_window_missing_vector.txt"


def slicer_wave(decided, first_edge=1e-9, period=1e-9, tail=1e-9):
    """Return a time base, a clock rising first_edge + k period and a q that takes decided[k] DECIDE after edge k."""
    edges = first_edge + period * np.arange(len(decided))
    time = np.arange(0, edges[-1] + tail, STEP)
    clock = np.zeros(time.size)
    for edge in edges:
        phase = time - edge + RAMP / 2
        clock = np.maximum(clock, np.clip(phase / RAMP, 0, 1) * (phase < period / 2) +
                           np.clip(1 - (phase - period / 2) / RAMP, 0, 1) * (phase >= period / 2))
    output = np.zeros(time.size)
    for edge, value in zip(edges, decided):
        output[time >= edge + DECIDE] = value
    return time, VDD * clock, VDD * output


def code(offset, even, odd, number=55):
    """Return a code whose slicers gave the reading sets even and odd, straight and swapped."""
    return cal_window.Code(number, offset, 5.0, {}, {"even": even, "odd": odd})


# Decisions

def test_decisions_are_read_after_each_edge_of_the_segment():
    print("cal_window: 20 decisions 1 ns apart, read 850 ps after each edge")
    decided = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0]
    time, clock, output = slicer_wave(decided)
    found = cal_window.decisions(time, clock, output, VDD / 2, 0.5e-9, 21e-9)
    assert found.tolist() == decided


def test_a_segment_keeps_the_edges_inside_it():
    print("cal_window: edges at 1 to 20 ns, segment from 3.5 to 10 ns")
    decided = [index % 3 == 0 for index in range(20)]
    time, clock, output = slicer_wave([int(value) for value in decided])
    found = cal_window.decisions(time, clock, output, VDD / 2, 3.5e-9, 10e-9)
    assert found.tolist() == [int(value) for value in decided[3:9]]


def test_an_edge_just_before_the_end_counts_though_its_read_comes_after():
    print("cal_window: the edge at 10 ns belongs to a segment ending at 10.5 ns")
    time, clock, output = slicer_wave([0] * 9 + [1] + [0] * 5)
    found = cal_window.decisions(time, clock, output, VDD / 2, 0.5e-9, 10.5e-9)
    assert found.tolist() == [0] * 9 + [1]


def test_an_edge_read_after_the_wave_ends_is_refused():
    time, clock, output = slicer_wave([1] * 5, tail=0.6e-9)
    with pytest.raises(CalWindowError, match="after the wave's end"):
        cal_window.decisions(time, clock, output, VDD / 2, 0.5e-9, 6e-9)


def test_an_empty_segment_is_refused():
    time, clock, output = slicer_wave([1] * 5)
    with pytest.raises(CalWindowError, match="empty"):
        cal_window.decisions(time, clock, output, VDD / 2, 3e-9, 3e-9)


def test_a_clock_without_enough_edges_gives_no_reading():
    print("cal_window: 10 clock edges cannot give a reading of 15 decisions")
    time, clock, output = slicer_wave([1] * 10)
    found = cal_window.decisions(time, clock, output, VDD / 2, 0.5e-9, 11e-9)
    with pytest.raises(CalWindowError, match="only 10 decisions"):
        cal_window.readings(found)
    flat = np.zeros(time.size)
    none = cal_window.decisions(time, flat, output, VDD / 2, 0.5e-9, 11e-9)
    with pytest.raises(CalWindowError, match="only 0 decisions"):
        cal_window.readings(none)


def test_an_output_of_the_wrong_length_is_refused():
    time, clock, output = slicer_wave([1] * 5)
    with pytest.raises(measure.MeasureError):
        cal_window.decisions(time, clock, output[:-3], VDD / 2, 0.5e-9, 5e-9)


# Readings

def test_alternating_decisions_give_both_readings():
    print("cal_window: 1010... over 20 decisions")
    assert cal_window.readings([1, 0] * 10) == {0, 1}
    assert cal_window.readings([0, 1] * 8) == {0, 1}


def test_steady_decisions_give_one_reading():
    assert cal_window.readings([1] * 20) == {1}
    assert cal_window.readings([0] * 20) == {0}


def test_a_majority_is_eight_ones_of_fifteen():
    print("cal_window: exactly 8 and exactly 7 ones in 15 decisions")
    eight = [1] * 8 + [0] * 7
    seven = [0] * 8 + [1] * 7
    assert cal_window.readings(eight) == {1}
    assert cal_window.readings(seven) == {0}
    assert cal_window.readings([1, 0] * 7 + [1]) == {1}
    assert cal_window.readings([0, 1] * 7 + [0]) == {0}


def test_every_start_of_the_window_is_taken():
    print("cal_window: a late run of ones reaches a majority only from the last start")
    assert cal_window.readings([0] * 8 + [1] * 8) == {0, 1}
    assert cal_window.readings([0] * 9 + [1] * 7) == {0}


def test_garbled_decisions_are_refused():
    with pytest.raises(measure.MeasureError):
        cal_window.readings([1, 0, 2] * 5)


# Offset

def test_offset_and_gain_of_a_known_preamp():
    print("cal_window: gain 5 around +8 mV, and gain 3 around -7 mV, from +-6 mV taps")
    for gain, null in ((5.0, 8e-3), (3.0, -7e-3)):
        straight, swapped = 6e-3, -6e-3
        found, found_gain = cal_window.offset_and_gain(straight, gain * (straight - null),
                                                       swapped, gain * (swapped - null))
        assert found == pytest.approx(null, abs=1e-9)
        assert found_gain == pytest.approx(gain, rel=1e-9)


def test_offset_refuses_equal_inputs_and_a_falling_output():
    with pytest.raises(CalWindowError, match="equal"):
        cal_window.offset_and_gain(6e-3, -10e-3, 6e-3, -70e-3)
    with pytest.raises(CalWindowError, match="not positive"):
        cal_window.offset_and_gain(6e-3, 10e-3, -6e-3, 70e-3)
    with pytest.raises(CalWindowError, match="not finite"):
        cal_window.offset_and_gain(6e-3, float("nan"), -6e-3, -70e-3)


# Codes

def test_nearest_code_in_either_order():
    print("cal_window: nulls 8.6, 7.7 and 6.7 mV at codes 54 to 56, listed both ways")
    nulls = {53: 9.5e-3, 54: 8.6e-3, 55: 7.7e-3, 56: 6.7e-3, 57: 5.8e-3}
    assert cal_window.nearest_code(nulls, 8e-3) == 55
    assert cal_window.nearest_code(dict(reversed(list(nulls.items()))), 8e-3) == 55
    falling = {72: -7.1e-3, 73: -8.3e-3, 74: -9.0e-3, 71: -6.2e-3}
    assert cal_window.nearest_code(falling, -8e-3) == 73


def test_nearest_code_at_the_end_of_the_sweep_is_refused():
    with pytest.raises(CalWindowError, match="end of codes"):
        cal_window.nearest_code({60: 4e-3, 61: 3e-3, 62: 2e-3}, 8e-3)
    with pytest.raises(CalWindowError):
        cal_window.nearest_code({}, 8e-3)


# Judgement

def test_readings_that_can_differ_in_either_order():
    assert cal_window.can_differ({0, 1}, {0})
    assert cal_window.can_differ({0}, {0, 1})
    assert cal_window.can_differ({1}, {0})
    assert cal_window.can_differ({0}, {1})
    assert not cal_window.can_differ({1}, {1})
    assert not cal_window.can_differ({0}, {0})
    with pytest.raises(CalWindowError):
        cal_window.can_differ(set(), {0})


def test_only_codes_outside_the_window_are_counted():
    print("cal_window: alternating slicers at +8 and -8 mV count, at +3 mV they do not")
    alternating, zeros, ones = [1, 0] * 8, [0] * 16, [1] * 16
    pairs = [(8e-3, (alternating, zeros), (alternating, alternating), 55),
             (-8e-3, (ones, alternating), (ones, ones), 73),
             (3e-3, (ones, zeros), (ones, zeros), 60)]
    codes = [code(found, *(tuple(cal_window.readings(values) for values in pair) for pair in (even, odd)), number)
             for found, even, odd, number in pairs]
    assert cal_window.outside_differ(codes) == 3
    assert cal_window.outside_differ(list(reversed(codes))) == 3


def test_the_window_edge_is_inside():
    inside = code(6e-3, ({1}, {0}), ({1}, {0}))
    outside = code(6.01e-3, ({1}, {0}), ({1}, {1}))
    assert cal_window.outside_differ([inside, outside]) == 1


def test_no_code_outside_the_window_cannot_judge():
    with pytest.raises(CalWindowError, match="cannot judge"):
        cal_window.outside_differ([code(2e-3, ({1}, {0}), ({1}, {0}))])
    with pytest.raises(CalWindowError, match="cannot judge"):
        cal_window.outside_differ([])


# Waves

def test_a_wave_with_a_missing_vector_is_refused():
    print(f"cal_window: {MISSING_VECTOR.name} has no v(xrx.qo)")
    with pytest.raises(measure.MeasureError, match="xrx.qo"):
        cal_window.read_wave(MISSING_VECTOR)


def test_segment_figures_of_a_known_wave():
    print("cal_window: even slicer alternating, odd slicer high, preamp -10 mV out for +6 mV in")
    decided = [1, 0] * 9
    time, clock, output = slicer_wave(decided)
    wave = {"time": time, "v(xrx.sclk)": clock, "v(xrx.qe)": output, "v(xrx.sclk_b)": clock,
            "v(xrx.qo)": np.full(time.size, VDD), "v(xrx.inp)": np.full(time.size, 0.128),
            "v(xrx.inn)": np.full(time.size, 0.122), "v(xrx.outp)": np.full(time.size, 0.39),
            "v(xrx.outn)": np.full(time.size, 0.40), "v(swap)": np.zeros(time.size)}
    found, means = cal_window.segment_figures(wave, VDD, 0.5e-9, 17.5e-9, False)
    assert found["even"].tolist() == decided[:17]
    assert found["odd"].tolist() == [1] * 17
    assert means["in"] == pytest.approx(6e-3)
    assert means["out"] == pytest.approx(-10e-3)
    with pytest.raises(CalWindowError, match="swap is low"):
        cal_window.segment_figures(wave, VDD, 0.5e-9, 17.5e-9, True)
    del wave["v(xrx.outn)"]
    with pytest.raises(CalWindowError, match="outn"):
        cal_window.segment_figures(wave, VDD, 0.5e-9, 17.5e-9, False)


def test_a_short_segment_is_refused():
    time, clock, output = slicer_wave([1, 0] * 9)
    wave = {name: np.zeros(time.size) for name in cal_window.VECTORS}
    wave.update({"time": time, "v(xrx.sclk)": clock, "v(xrx.sclk_b)": clock, "v(xrx.qe)": output})
    with pytest.raises(CalWindowError, match="too few decisions"):
        cal_window.segment_figures(wave, VDD, 5.5e-9, 17.5e-9, False)
    with pytest.raises(CalWindowError, match="no point"):
        cal_window.segment_figures(wave, VDD, 30e-9, 31e-9, False)


# Deck and command

def test_the_deck_holds_the_code_the_clock_loads_and_the_swap():
    print("cal_window: deck for code 55 at deskew code 27")
    settings = {"corner": "ss", "vdd": 1.71, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    text = cal_window.deck(settings, 55, 0.098)
    cards = text.replace("\n+ ", " ").splitlines()
    receiver = next(card for card in cards if card.startswith("xrx ")).split()
    trim = receiver[receiver.index("refsel") + 1:receiver.index("fclk")]
    enables = receiver[receiver.index("fclk") + 1:receiver.index("rst")]
    assert trim == ["0", "rx_vdd", "rx_vdd", "0", "rx_vdd", "rx_vdd", "rx_vdd"]
    assert enables == ["rx_vdd"] * 27 + ["0"] * 100
    assert f"m={cal_window.OTHER_LINES}" in text
    assert f"pwl(0 0 {cal_window.SWAP:.6g} 0 {cal_window.SWAP + 40e-12:.6g} 1.71)" in text
    assert ".ic v(vmid)=0.098 v(xclock_rx.xfilter.middle)=0.098" in text
    assert "v_pad pad_source 0 0.196" in text


def test_the_command_outside_signoff_fails_with_a_message():
    print("cal_window: the bench run without signoff's environment")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cal_window.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
    assert "outside_differ" not in result.stdout
