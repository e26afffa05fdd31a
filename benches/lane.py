#!/usr/bin/env python3
"""Transistor lane bench"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from run_deck import SPICEINIT  # noqa: E402

UI = 500e-12
WORD = 4e-9
SOURCE_OHMS = 100
EDGE = 40e-12
CODES = 127
MID_CODE = 64
TRIM_CODE = 64
RESET_END = 6e-9
SEARCH_BITS = 40
SEARCH_STOP = 24e-9
SEARCH_SETTLE = 12e-9
LANE_BITS = 190
SETTLE = 20e-9
STEP_CODES = (48, 80)
STEP = 10e-12
TOP_LEVELS = ["wires", "serialiser", "lane_tx", "lane_rx", "clock_rx"]

SUPPLIES = {
    "tx_vdd": "vdd",
    "tx_vddq": "vddq_tx",
    "txclk_vdd": "vdd",
    "txclk_vddq": "vddq_tx",
    "rx_vdd": "vdd",
    "rxclk_vdd": "vdd",
    "rx_vddq": "vddq_rx",
}
INPUTS = ["ck250", "ck500", "ck1g", "ck1g_clock"] + [f"d{i}" for i in range(8)]
WORD_OUTPUTS = {"even": ["q0e", "q1e", "q2e", "q3e"], "odd": ["q0o", "q1o", "q2o", "q3o"]}


class LaneError(Exception):
    pass


def environment():
    """Return the corner settings that signoff passes to a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
              "SIGNOFF_VDDQ_TX", "SIGNOFF_VDDQ_RX"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise LaneError(f"missing {', '.join(missing)}; run the bench through signoff sim or signoff run")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise LaneError(f"{name} names no file: {os.environ[name]}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddq_tx": float(os.environ["SIGNOFF_VDDQ_TX"]),
        "vddq_rx": float(os.environ["SIGNOFF_VDDQ_RX"]),
    }


def thermometer(code, high):
    """Tie the first code of the 127 deskew enables to high and the rest to ground, 16 to a line."""
    return "\n+ ".join(" ".join(high if index < code else "0" for index in range(begin, min(begin + 16, CODES)))
                       for begin in range(0, CODES, 16))


def pwl(times, levels):
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, levels))
    return f"pwl({points})"


def data_source(name, word_bits, vdd):
    """Drive one serialiser input: a new word each 4 ns, changing 2 ns after each ck250 rise."""
    times, levels = [0.0], [vdd * word_bits[0]]
    for index in range(1, len(word_bits)):
        change = 2e-9 + (index - 1) * WORD
        times += [change, change + EDGE]
        levels += [vdd * word_bits[index - 1], vdd * word_bits[index]]
    return (f"v_{name} {name}_source 0 {pwl(times, levels)}\n"
            f"r_{name} {name}_source {name} {SOURCE_OHMS}\n")


def clock_source(name, period, vdd):
    return (f"v_{name} {name}_source 0 pulse(0 {vdd} 0 {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})\n"
            f"r_{name} {name}_source {name} {SOURCE_OHMS}\n")


def deck(settings, bits, code, vmid, stop, vectors, output):
    """Return the whole transistor lane deck."""
    vdd = settings["vdd"]
    words = len(bits) // 8
    word_bits = np.asarray(bits[: words * 8]).reshape(words, 8)
    lines = [f"Purlin lane at {settings['corner']}, deskew code {code}",
             f".include {settings['header']}",
             f".include {settings['netlist']}"]
    lines += [f".include {ROOT / 'spice' / 'top' / (name + '.spice')}" for name in TOP_LEVELS]
    lines.append(f".include {ROOT / 'channel' / 'package.spice'}")

    # Supplies, one source a group for the energy split
    for name, value in SUPPLIES.items():
        lines.append(f"v_{name} {name} 0 {{{value}}}")

    # Clocks and data through real source impedances
    sources = clock_source("ck250", 4e-9, vdd) + clock_source("ck500", 2e-9, vdd)
    sources += clock_source("ck1g", 1e-9, vdd) + clock_source("ck1g_clock", 1e-9, vdd)
    for index in range(8):
        sources += data_source(f"d{index}", word_bits[:, index], vdd)
    sources += (f"v_rst rst_source 0 pwl(0 {vdd} {RESET_END:.6g} {vdd} {RESET_END + EDGE:.6g} 0)\n"
                f"r_rst rst_source rst {SOURCE_OHMS}\n")
    lines.append(sources.rstrip())

    # Transmitter die and package
    data_inputs = " ".join(f"d{i}" for i in range(8))
    lines += [f"xtx {data_inputs} ck250 ck500 ck1g tx_pad tx_vddq tx_vdd 0 lane_tx",
              "xtx_clock ck1g_clock tx_clock_pad txclk_vddq txclk_vdd 0 clock_tx",
              "xpackage tx_pad rx_pad 0 package",
              "xpackage_clock tx_clock_pad rx_clock_pad 0 package"]

    # Receiver die in mission mode at the chosen codes
    trim = " ".join("rx_vdd" if (TRIM_CODE >> bit) & 1 else "0" for bit in range(6, -1, -1))
    enables = thermometer(code, "rx_vdd")
    lines += ["xclock_rx rx_clock_pad vmid fclk rst rclk250 rxclk_vdd 0 clock_rx",
              "xladder vref vref_hi vref_lo rx_vddq 0 vref_ladder",
              f"xrx rx_pad vmid vref vref_hi vref_lo 0 0 0 {trim} fclk {enables} rst lclk "
              "q0e q1e q2e q3e q0o q1o q2o q3o rx_vdd 0 lane_rx"]

    # Load each word output with the lane FIFO's input
    lines += [f"c_{name} {name} 0 5f" for group in WORD_OUTPUTS.values() for name in group]

    lines += [f".ic v(vmid)={vmid:.6g}",
              ".option method=gear",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              f"tran {STEP:.3g} {stop:.6g}",
              f"wrdata {output} {' '.join(vectors)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, label):
    """Run one ngspice deck in its own folder and return its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / "lane.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    problems = [line for line in log.splitlines()
                if "error" in line.lower() or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[-3:]) or f"exit code {result.returncode}"
        raise LaneError(f"ngspice failed in the {label} run: {detail} (log in {folder / 'ngspice.log'})")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def fold(value, period):
    """Fold a time difference into the half-open interval around zero of one period."""
    return (value + period / 2) % period - period / 2


def deskew_step(settings):
    """Return the deskew line's delay step per code from two lines 32 codes apart."""
    folder = settings["folder"] / "step"
    vdd = settings["vdd"]
    lines = [f"Purlin deskew step at {settings['corner']}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {ROOT / 'spice' / 'top' / 'wires.spice'}",
             "v_supply supply 0 {vdd}",
             "v_inp inp 0 0.40",
             "v_inn inn 0 0.39",
             f"v_ck ck_source 0 pulse(0 {vdd} 1n {EDGE:.3g} {EDGE:.3g} {UI - EDGE:.6g} {2 * UI:.6g})",
             f"r_ck ck_source ck {SOURCE_OHMS}"]

    # Load both lines as lane_rx loads its own
    for code in STEP_CODES:
        lines += [f"xline{code} ck {thermometer(code, 'supply')} sclk{code} sclk_b{code} supply 0 deskew_line",
                  f"xeven{code} inp inn sclk{code} qe{code} qe_b{code} supply 0 slicer",
                  f"xodd{code} inp inn sclk_b{code} qo{code} qo_b{code} supply 0 slicer",
                  f"xdiv{code} sclk{code} 0 lclk{code} supply 0 div4",
                  f"c_sclk{code} sclk{code} 0 {{c_slicer_clock + 10f}}",
                  f"c_sclk_b{code} sclk_b{code} 0 {{c_slicer_clock + 10f}}"]
    vectors = ["v(ck)"] + [f"v(sclk{code})" for code in STEP_CODES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP:.3g} 12n",
              f"wrdata step.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    seconds = simulate(folder, "\n".join(lines) + "\n", "deskew step")
    wave = measure.read_wrdata(folder / "step.txt", vectors)
    time = wave["time"]

    # Measure both delays on late edges, because the first pulses can be swallowed at start-up
    clock = measure.crossings(time, wave["v(ck)"], vdd / 2, "rise")
    late = clock[clock > 6e-9]
    delays = {}
    for code in STEP_CODES:
        edges = measure.crossings(time, wave[f"v(sclk{code})"], vdd / 2, "rise")
        if len(late) < 2 or len(edges) < 2:
            raise LaneError(f"the deskew step run shows no clock at code {code}")
        delays[code] = float(np.median([((edges[edges > edge] - edge)[0]) for edge in late[:-1]
                                        if np.any(edges > edge)]))
    low, high = STEP_CODES
    step = ((delays[high] - delays[low]) % (2 * UI)) / (high - low)
    if not 2e-12 < step < 40e-12:
        raise LaneError(f"the deskew step of {step * 1e12:.1f} ps a code is implausible")
    return step, seconds


def search(settings, bits, step):
    """Pick the deskew code that puts the slicer clock at the centre of the preamp's eye."""
    folder = settings["folder"] / "search"
    stop = SEARCH_STOP
    vmid_guess = settings["vddq_tx"] / 4
    vectors = ["v(rx_clock_pad)", "v(xrx.outp)", "v(xrx.outn)", "v(xrx.sclk)"]
    text = deck(settings, bits, MID_CODE, vmid_guess, stop, vectors, "search.txt")
    seconds = simulate(folder, text, "search")
    wave = measure.read_wrdata(folder / "search.txt", vectors)
    time = wave["time"]
    half = settings["vdd"] / 2

    # Take vmid from whole clock periods at the end of the run
    window = time > stop - 8e-9
    steps = np.diff(time[window])
    clock_pad = wave["v(rx_clock_pad)"][window]
    vmid = float(np.sum(0.5 * (clock_pad[1:] + clock_pad[:-1]) * steps) / np.sum(steps))

    # Find where the preamp eye is centred and how far the slicer clock sits from it
    keep = time > SEARCH_SETTLE
    edges = measure.crossings(time, wave["v(xrx.sclk)"], half, "rise")
    edges = edges[edges > SEARCH_SETTLE]
    if len(edges) < 4:
        raise LaneError("the search run shows too few slicer clock edges")
    differential = wave["v(xrx.outp)"] - wave["v(xrx.outn)"]
    fine = measure.locate_eye(time[keep], differential[keep], bits, UI, stop)
    if fine.height <= 0 or fine.at_range_end:
        raise LaneError(f"the preamp eye in the search run is closed or clipped ({fine.height * 1e3:.1f} mV)")
    offset = float(np.median([fold(edge - fine.middle, UI) for edge in edges]))

    # Move the clock onto the centre, a whole UI of codes at a time back into range
    code = MID_CODE + int(round(-offset / step))
    per_ui = int(round(UI / step))
    while code < 8:
        code += per_ui
    while code > CODES - 8:
        code -= per_ui
    return {"code": code, "vmid": vmid, "offset": offset, "seconds": seconds}


def run_lane(settings, bits, code, vmid):
    folder = settings["folder"] / "lane"
    stop = LANE_BITS * UI + 6e-9
    words = [f"v({name})" for group in WORD_OUTPUTS.values() for name in group]
    supplies = [f"v({name})" for name in SUPPLIES] + [f"i(v_{name})" for name in SUPPLIES]
    inputs = [f"v({name})" for name in INPUTS] + [f"i(v_{name})" for name in INPUTS]
    vectors = ["v(rx_pad)", "v(lclk)"] + words + supplies + inputs
    text = deck(settings, bits, code, vmid, stop, vectors, "lane.txt")
    seconds = simulate(folder, text, "lane")
    return measure.read_wrdata(folder / "lane.txt", vectors), stop, seconds


def figures(settings, bits, wave, stop):
    """Return the lane's figures from the waveforms of the long run."""
    time = wave["time"]
    half = settings["vdd"] / 2

    # Compare the deserialised bits with the whole words sent
    sent = bits[: len(bits) // 8 * 8]
    streams = {}
    for name, outputs in WORD_OUTPUTS.items():
        streams[name] = measure.sample_words(time, wave["v(lclk)"], [wave[f"v({q})"] for q in outputs],
                                             half, WORD / 2)
    results = []
    for even_first in (True, False):
        received = measure.interleave(streams["even"], streams["odd"], even_first)
        results.append(measure.compare_bits(received, sent, lock_bits=16))
    compare = min(results, key=lambda result: (result.compared == 0, result.errors))

    # Eye at the receiver pad after the start-up
    keep = time > SETTLE
    pad = wave["v(rx_pad)"]
    eye = measure.locate_eye(time[keep], pad[keep], bits, UI, 30e-9)
    if eye.at_range_end:
        raise LaneError("the receiver pad eye reaches the end of its delay range")

    # Energy over whole words in steady state
    start, end = 30e-9, stop - 2e-9
    end = start + np.floor((end - start) / WORD) * WORD
    rails = {name: (wave[f"v({name})"], wave[f"i(v_{name})"]) for name in SUPPLIES}
    rails.update({name: (wave[f"v({name})"], wave[f"i(v_{name})"]) for name in INPUTS})
    energy, split = measure.energy_pj_per_bit(time, rails, start, end, int(round((end - start) / UI)))
    return compare, eye, energy, split


def main():
    parser = argparse.ArgumentParser(description="Carry PRBS7 through the transistor lane at one corner.")
    parser.add_argument("--code", type=int, help="deskew code to use instead of the search")
    args = parser.parse_args()
    try:
        settings = environment()
        bits = measure.prbs7(LANE_BITS + 16)
        print(f"lane: corner {settings['corner']}, {LANE_BITS} bits at 2 Gb/s", flush=True)
        if args.code is None:
            step, step_seconds = deskew_step(settings)
            print(f"lane: deskew step {step * 1e12:.1f} ps a code", flush=True)
            found = search(settings, bits[: SEARCH_BITS + 8], step)
            code, vmid = found["code"], found["vmid"]
            search_seconds = step_seconds + found["seconds"]
            print(f"lane: search gives code {code} from a clock offset of {found['offset'] * 1e12:.0f} ps, "
                  f"vmid {vmid * 1e3:.1f} mV", flush=True)
        else:
            if not 0 <= args.code <= CODES:
                raise LaneError(f"code {args.code} is outside 0 to {CODES}")
            code, vmid, search_seconds = args.code, settings["vddq_tx"] / 4, 0.0
        wave, stop, lane_seconds = run_lane(settings, bits, code, vmid)
        compare, eye, energy, split = figures(settings, bits, wave, stop)
    except (LaneError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    if compare.compared == 0:
        print(f"lane: the checker never locked ({compare.reason})", flush=True)
    print("lane: energy split in pJ/bit: " + ", ".join(f"{k} {v:.2f}" for k, v in split.items()), flush=True)
    print(f"errors = {compare.errors}")
    print(f"bits = {compare.compared}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"deskew_code = {code}")
    print(f"vmid_mv = {vmid * 1e3:.2f}")
    print(f"cpu_s_per_bit = {(search_seconds + lane_seconds) / LANE_BITS:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
