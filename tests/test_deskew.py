"""Deskew figures and code ramp"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deskew_figures as figures_module  # noqa: E402
import deskew_ramp as ramp  # noqa: E402

CODES = figures_module.CODES
STAGES = figures_module.STAGES
FIGURES = [sys.executable, str(ROOT / "benches" / "deskew_figures.py")]
RAMP = [sys.executable, str(ROOT / "benches" / "deskew_ramp.py")]


def write_table(path, rise, fall, codes=None):
    codes = range(len(rise)) if codes is None else codes
    lines = ["code,rise_delay_ps,fall_delay_ps,rise_launch_ns,fall_launch_ns"]
    lines += [f"{code},{r},{f},0,0" for code, r, f in zip(codes, rise, fall)]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# Range and steps from a table

def test_even_steps_give_their_range_and_step():
    print("deskew: table of 12.5 ps steps")
    rise = [1000 + 12.5 * code for code in range(CODES)]
    fall = [990 + 12.5 * code for code in range(CODES)]
    result = figures_module.figures(rise, fall)
    assert result["range_ps"] == pytest.approx(1587.5)
    assert result["max_step_ps"] == pytest.approx(12.5)
    assert result["min_step_ps"] == pytest.approx(12.5)
    assert result["delay_code0_ps"] == pytest.approx(1000)


def test_doubled_steps_show_as_doubled():
    print("deskew: table of 25 ps steps against one of 12.5 ps")
    rise = [1000 + 25 * code for code in range(CODES)]
    result = figures_module.figures(rise, rise)
    assert result["range_ps"] == pytest.approx(3175)
    assert result["max_step_ps"] == pytest.approx(25)


def test_a_step_backwards_gives_a_negative_smallest_step():
    print("deskew: fall table that goes back 3 ps at code 40")
    rise = [1000 + 10 * code for code in range(CODES)]
    fall = list(rise)
    for code in range(41, CODES):
        fall[code] -= 13
    result = figures_module.figures(rise, fall)
    assert result["min_step_ps"] == pytest.approx(-3)
    assert (result["min_step_code"], result["min_step_edge"]) == (40, "fall")
    assert result["range_ps"] == pytest.approx(1270 - 13)


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_worst_edge_is_taken_in_both_orders(slow):
    print(f"deskew: the {slow} edge carries the largest and the smallest step")
    even = [1000 + 10 * code for code in range(CODES)]
    odd = list(even)
    for code in range(11, CODES):
        odd[code] += 20
    for code in range(61, CODES):
        odd[code] -= 8
    tables = {"rise": even, "fall": even}
    tables[slow] = odd
    result = figures_module.figures(tables["rise"], tables["fall"])
    assert result["max_step_ps"] == pytest.approx(30)
    assert result["min_step_ps"] == pytest.approx(2)
    assert result["max_step_edge"] == slow and result["min_step_edge"] == slow
    assert result["range_ps"] == pytest.approx(1270)


def test_command_prints_figures_from_a_table(tmp_path):
    print("deskew: figures printed from a table file")
    rise = [1200 + 15 * code for code in range(CODES)]
    fall = [1190 + 14 * code for code in range(CODES)]
    table = write_table(tmp_path / "delays.csv", rise, fall)
    run = subprocess.run(FIGURES + ["--table", str(table)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = printed(run.stdout)
    assert values["range_ps"] == pytest.approx(14 * 127)
    assert values["max_step_ps"] == pytest.approx(15)
    assert values["min_step_ps"] == pytest.approx(14)


@pytest.mark.parametrize("damage", ["missing_file", "garbled_value", "missing_code", "twice", "no_header", "nan"])
def test_command_fails_on_a_bad_table(tmp_path, damage):
    print(f"deskew: table with {damage.replace('_', ' ')}")
    rise = [1000 + 10 * code for code in range(CODES)]
    path = write_table(tmp_path / "delays.csv", rise, rise)
    lines = path.read_text().splitlines()
    if damage == "missing_file":
        path.unlink()
    elif damage == "garbled_value":
        lines[20] = "19,10x7,1190,0,0"
    elif damage == "missing_code":
        del lines[90]
    elif damage == "twice":
        lines[90] = lines[89]
    elif damage == "no_header":
        del lines[0]
    elif damage == "nan":
        lines[5] = "4,nan,1040,0,0"
    if path.exists():
        path.write_text("\n".join(lines) + "\n")
    run = subprocess.run(FIGURES + ["--table", str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "deskew_figures:" in run.stderr
    assert "range_ps" not in run.stdout


# Delays from the chain's waves

def synthetic_chain(first_switch=6e-9, code_period=3e-9, stop=390e-9, base=40e-12, output=100e-12,
                    load={"rise": 10e-12, "fall": 11e-12}, vdd=1.8, ramp=10e-12):
    """Return waves of an ideal chain whose node delay grows by load for each load switched on there."""
    switch_times = first_switch + code_period * np.arange(CODES - 1)
    switch_nodes = np.arange(CODES - 1) % STAGES + 1
    crossings = {index: [] for index in range(STAGES + 2)}
    launches = []
    for pulse in range(int(stop / 1e-9)):
        launches += [(0.2e-9 + pulse * 1e-9, "rise"), (0.7e-9 + pulse * 1e-9, "fall")]
    for start, edge in launches:
        moment = start
        crossings[0].append((moment, edge))
        for node in range(1, STAGES + 1):
            loads = np.count_nonzero((switch_nodes == node) & (switch_times < moment))
            moment += base + load[edge] * loads
            rising = (edge == "rise") == (node % 2 == 0)
            crossings[node].append((moment, "rise" if rising else "fall"))
        crossings[STAGES + 1].append((moment + output, edge))
    points = sorted({round(t + offset, 15) for index in crossings for t, _ in crossings[index]
                     for offset in (-ramp, ramp)} | {0.0, stop})
    time = np.array([t for t in points if 0 <= t <= stop])
    waves = []
    for index in range(STAGES + 2):
        low_first = index % 2 == 0
        corners_t, corners_v = [0.0], [0.0 if low_first else vdd]
        for moment, direction in sorted(crossings[index]):
            before, after = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
            corners_t += [moment - ramp, moment + ramp]
            corners_v += [before, after]
        corners_t.append(stop)
        corners_v.append(corners_v[-1])
        waves.append(np.interp(time, corners_t, corners_v))
    return time, waves


def expected(code, edge, base=40e-12, output=100e-12, load={"rise": 10e-12, "fall": 11e-12}):
    return STAGES * base + output + load[edge] * code


@pytest.fixture(scope="module")
def chain():
    print("deskew: building an ideal chain with 10 and 11 ps a load")
    return synthetic_chain()


def test_chain_delays_follow_the_loads(chain):
    time, waves = chain
    table = figures_module.delays_by_code(time, waves, 0.9, 6e-9, 3e-9)
    rise, fall = table["rise"][0], table["fall"][0]
    for code in (0, 1, 31, 32, 33, 64, 126, 127):
        assert rise[code] == pytest.approx(expected(code, "rise"), abs=0.01e-12)
        assert fall[code] == pytest.approx(expected(code, "fall"), abs=0.01e-12)
    result = figures_module.figures(list(rise * 1e12), list(fall * 1e12))
    assert result["range_ps"] == pytest.approx(1270, abs=0.05)
    assert result["max_step_ps"] == pytest.approx(11, abs=0.05)
    assert result["min_step_ps"] == pytest.approx(10, abs=0.05)


def test_chain_fronts_see_one_code_at_every_load(chain):
    time, waves = chain
    times, valid = figures_module.track_fronts(time, waves, 0.9, "rise")
    seen = figures_module.codes_seen(times, 6e-9, 3e-9)
    assert np.all(valid[times[:, 0] < 385e-9])
    launched = times[:, 0]
    # Fronts launched soon after a switch are left out, and a later one sees the new code at every load
    assert seen[np.flatnonzero((launched > 6e-9) & (launched < 6.5e-9))[0]] == -1
    assert seen[np.flatnonzero((launched > 7.5e-9) & (launched < 8.5e-9))[0]] == 1
    assert seen[np.flatnonzero((launched > 4e-9) & (launched < 5e-9))[0]] == 0


def test_chain_without_enough_time_for_the_last_code_fails():
    print("deskew: ideal chain cut off before the last code settles")
    time, waves = synthetic_chain(stop=384.5e-9)
    with pytest.raises(figures_module.FiguresError, match="no settled"):
        figures_module.delays_by_code(time, waves, 0.9, 6e-9, 3e-9)


def test_run_without_schedule_or_waves_fails(tmp_path):
    print("deskew: run folder with a garbled schedule and no waves")
    (tmp_path / "run.log").write_text("schedule first_switch_ns 8 code_period_ns two\n")
    run = subprocess.run(FIGURES + ["--folder", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0 and "schedule" in run.stderr
    (tmp_path / "run.log").write_text("schedule first_switch_ns 8 code_period_ns 2\n")
    run = subprocess.run(FIGURES + ["--folder", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0 and "deskew_waves.txt" in run.stderr
    (tmp_path / "run.log").write_text("no schedule here\n")
    run = subprocess.run(FIGURES + ["--folder", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0 and "schedule" in run.stderr


# Code ramp

def square(time, edges, vdd=1.8, ramp_time=10e-12, high_first=False):
    """Return a wave that toggles at the given mid-rail crossings."""
    corners_t, corners_v = [0.0], [vdd if high_first else 0.0]
    level = high_first
    for moment in edges:
        corners_t += [moment - ramp_time, moment + ramp_time]
        corners_v += [vdd if level else 0.0, 0.0 if level else vdd]
        level = not level
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    return np.interp(time, corners_t, corners_v)


def clock_edges(stop, squeeze_at=None, squeeze=0.0, start=0.3e-9):
    """Return the crossings of a 1 GHz clock, with the high phase near squeeze_at shortened by squeeze."""
    edges = []
    for pulse in range(int((stop - start) / 1e-9)):
        rise = start + pulse * 1e-9
        fall = rise + 0.5e-9
        if squeeze_at is not None and abs(rise - squeeze_at) < 0.5e-9:
            fall -= squeeze
        edges += [rise, fall]
    return edges


def ramp_wave(stop=60e-9, sclk_squeeze=None, sclk_b_squeeze=None, lclk_edges=None):
    time = np.arange(0, stop, 5e-12)
    sclk_edges = clock_edges(stop, *(sclk_squeeze or (None, 0.0)))
    sclk_b_edges = clock_edges(stop, *(sclk_b_squeeze or (None, 0.0)), start=0.8e-9)
    if lclk_edges is None:
        lclk_edges = divided(sclk_edges[0::2])
    wave = {"time": time, "v(sclk)": square(time, sclk_edges), "v(sclk_b)": square(time, sclk_b_edges),
            "v(lclk)": square(time, lclk_edges), "v(rx_vdd)": np.full(time.size, 1.8)}
    return wave


def divided(rises, skip_after=None):
    """Return lclk crossings of a divide-by-four, one phase held an extra sclk period after skip_after."""
    edges, index = [], 1
    while index < len(rises):
        edges.append(rises[index] + 0.3e-9)
        if skip_after is not None and rises[index] > skip_after:
            index += 1
            skip_after = None
        index += 2
    return edges


def test_clean_ramp_has_no_short_half_period_and_no_errors():
    print("ramp: clean 1 GHz clocks and a divide-by-four")
    sclk_rises = clock_edges(60e-9)[0::2]
    wave = ramp_wave(lclk_edges=divided(sclk_rises))
    result = ramp.ramp_figures(wave, 5e-9, 55e-9)
    assert result["ramp_min_half_ps"] == pytest.approx(500, abs=0.5)
    assert result["ramp_count_errors"] == 0
    assert result["ramp_lclk_periods"] >= 10


@pytest.mark.parametrize("which", ["sclk", "sclk_b"])
def test_squeezed_half_period_is_found_on_either_clock(which):
    print(f"ramp: {which} high phase squeezed to 250 ps")
    squeeze = (20.3e-9 if which == "sclk" else 20.8e-9, 250e-12)
    wave = ramp_wave(**{f"{which}_squeeze": squeeze},
                     lclk_edges=divided(clock_edges(60e-9)[0::2]))
    result = ramp.ramp_figures(wave, 5e-9, 55e-9)
    assert result["ramp_min_half_ps"] == pytest.approx(250, abs=0.5)
    assert result["ramp_min_high_ps"] == pytest.approx(250, abs=0.5)
    assert result["ramp_min_low_ps"] == pytest.approx(500, abs=0.5)


def test_divider_that_slips_one_period_counts_an_error():
    print("ramp: divider that holds one lclk phase one sclk period too long")
    sclk_rises = clock_edges(60e-9)[0::2]
    wave = ramp_wave(lclk_edges=divided(sclk_rises, skip_after=25e-9))
    result = ramp.ramp_figures(wave, 5e-9, 55e-9)
    assert result["ramp_count_errors"] == 1


def test_divider_that_stops_counts_every_missing_period():
    print("ramp: divider that stops at 30 ns, and one that never runs")
    sclk_rises = clock_edges(60e-9)[0::2]
    edges = [edge for edge in divided(sclk_rises) if edge < 30e-9]
    result = ramp.ramp_figures(ramp_wave(lclk_edges=edges), 5e-9, 55e-9)
    assert result["ramp_count_errors"] >= 5
    result = ramp.ramp_figures(ramp_wave(lclk_edges=[]), 5e-9, 55e-9)
    assert result["ramp_count_errors"] == 13


def test_ramp_schedule_walks_through_the_clock_period():
    print("ramp: sixteen switches walk once through the clock period")
    times = ramp.switch_times(111, 127)
    assert len(times) == 16 and min(times) == 111 and max(times) == 126
    phases = sorted(((moment - times[111]) % 1e-9) for moment in times.values())
    assert np.allclose(np.diff(phases), 1e-9 / 16)
    with pytest.raises(ramp.RampError):
        ramp.switch_times(127, 111)


def test_ramp_deck_ties_enables_to_the_thermometer():
    print("ramp: enables below the first code high, the ramped ones switched, the rest low")
    text = ramp.deck({"header": Path("h"), "netlist": Path("n"), "vdd": 1.71}, 111, 127, 150e-9, "out.txt")
    assert "r_en110 enable_high en110 1000" in text
    assert "v_en111 en111_flop 0 pwl(0 0 1.6e-08 0 1.61e-08 1.71)" in text
    assert "v_en126 en126_flop" in text
    assert "v_en110 " not in text
    assert text.count("deskew_line") == 1 and "set num_threads=1" in text


def test_ramp_bench_refuses_to_run_without_signoff(tmp_path):
    print("ramp: bench started without the signoff environment")
    environment = {"PATH": "/usr/bin:/bin"}
    run = subprocess.run(RAMP, capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


def test_ramp_wave_with_too_few_clock_edges_fails():
    print("ramp: a stopped sclk cannot be judged")
    wave = ramp_wave()
    wave["v(sclk)"] = np.zeros(wave["time"].size)
    with pytest.raises(ramp.RampError):
        ramp.ramp_figures(wave, 5e-9, 55e-9)


# Deskew bench deck

def test_deskew_deck_takes_the_cells_from_the_netlist(tmp_path):
    import deskew_run
    settings = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    text = deskew_run.deck(settings)
    lines = text.splitlines()
    assert lines[1] == f".include {settings['header']}" and lines[2] == f".include {settings['netlist']}"
    assert lines[3].endswith("spice/top/wires.spice")
    assert not any(line.startswith(".include spice/") for line in lines)
    assert text.count(".control") == 1 and "xslicer_even" in text


def test_deskew_deck_without_the_wires_fails(tmp_path):
    import deskew_run
    deck = tmp_path / "deskew.sp"
    deck.write_text("title\n.include spice/deskew_line.spice\n.control\ntran 10p 1n\n.endc\n.end\n")
    with pytest.raises(deskew_run.DeskewRunError, match="wires"):
        deskew_run.deck({"header": "h", "netlist": "n"}, deck)
    with pytest.raises(deskew_run.DeskewRunError, match="cannot read"):
        deskew_run.deck({"header": "h", "netlist": "n"}, tmp_path / "missing.sp")
