#!/usr/bin/env python3
"""Calibration window bench"""

import concurrent.futures
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402
from sources import EDGE, SOURCE_OHMS, pwl, thermometer  # noqa: E402

# Calibration reading
WINDOW = 15
MAJORITY = 8
WINDOW_LIMIT = 6e-3
READ_DELAY = 850e-12
SEGMENT = 20e-9
# Hold swap low through the clock path's start-up before the straight segment begins. The slicer clocks
# first rise at about 5.3 ns at ss, and that first rise of sclk_b follows a low phase of only 0.34 ns,
# after which the odd slicer still holds its operating point rather than a decision.
START_UP = 6e-9
SWAP = START_UP + SEGMENT
END = SWAP + SEGMENT
# Run one read past the swapped segment, so that the decisions of its last clock edges can be read
STOP = END + READ_DELAY + 50e-12
# Take decisions and means from 2 ns into each segment. The preamp's output settles within 0.5 mV of
# its swapped level 1 ns after the swap edge at ss.
SETTLE = 2e-9
SLICERS = {"even": ("v(xrx.sclk)", "v(xrx.qe)"), "odd": ("v(xrx.sclk_b)", "v(xrx.qo)")}
PREAMP = {"outp": "v(xrx.outp)", "outn": "v(xrx.outn)", "inp": "v(xrx.inp)", "inn": "v(xrx.inn)"}
VECTORS = list(PREAMP.values()) + [name for pair in SLICERS.values() for name in pair] + ["v(swap)"]

# Trim codes
# Sweep 16 codes either side of code 64, where the locked facts put the offset near zero. At 0.94 to
# 1.06 mV a code, 8 mV lies 7.5 to 8.5 codes away, and the band leaves room for the offset at code 64.
TARGET = 8e-3
MIDDLE_CODE = 64
CODE_STEP = 1e-3
BAND = 16

# Receiver
DESKEW_CODE = 27
PAD_OHMS = 50
OTHER_LINES = 19
# Load each other line's first stage with about the gate of its second stage
OTHER_STAGE_LOAD = 3e-15
OTHER_CLOCK_LOAD = 60e-15
FIFO_LOAD = 5e-15
JOBS = 2


class CalWindowError(Exception):
    pass


@dataclass
class Code:
    code: int
    offset: float
    gain: float
    decisions: dict
    readings: dict


def say(message):
    print(f"cal_window: {message}", flush=True)


# Measurement

def decisions(time, clock, output, threshold, start, stop, delay=READ_DELAY):
    """Return the output read delay after each rising clock edge from start up to stop, as 0 and 1.

    A decision belongs to the segment in which its clock edge lies, because the slicer samples its input
    at the edge and holds its decision until the next one."""
    if not stop > start:
        raise CalWindowError(f"the segment from {start:.4g} to {stop:.4g} s is empty")
    edges = measure.crossings(time, clock, threshold, "rise")
    output = measure._signal(output, measure._time_base(time), "output")
    edges = edges[(edges >= start) & (edges < stop)]
    late = edges[edges + delay > time[-1]]
    if late.size:
        raise CalWindowError(f"the edge at {late[0]:.4g} s is read after the wave's end at {time[-1]:.4g} s")
    return (np.interp(edges + delay, time, output) > threshold).astype(np.int8)


def readings(values, window=WINDOW, majority=MAJORITY):
    """Return the set of majority readings, 1 for majority or more ones, over every start of the window."""
    count = np.asarray(values).size
    if count < window:
        raise CalWindowError(f"only {count} decisions, fewer than the {window} of one reading")
    values = measure._bits(values, "decisions")
    ones = np.convolve(values, np.ones(window, dtype=int), mode="valid")
    return set((ones >= majority).astype(int).tolist())


def offset_and_gain(straight_in, straight_out, swapped_in, swapped_out):
    """Return the input offset at which the output difference is zero, and the gain, from two mean points."""
    values = [straight_in, straight_out, swapped_in, swapped_out]
    if not all(np.isfinite(value) for value in values):
        raise CalWindowError(f"a preamp mean is not finite: {values}")
    if swapped_in == straight_in:
        raise CalWindowError("the straight and swapped inputs are equal, so no gain can be taken")
    gain = (swapped_out - straight_out) / (swapped_in - straight_in)
    if not gain > 0:
        raise CalWindowError(f"the preamp's gain comes out at {gain:.3g}, not positive")
    return swapped_in - swapped_out / gain, gain


def can_differ(straight, swapped):
    """Return whether some straight reading differs from some swapped reading."""
    if not straight or not swapped:
        raise CalWindowError("a segment gave no reading")
    return len(set(straight) | set(swapped)) > 1


def outside_differ(codes, limit=WINDOW_LIMIT):
    """Count the slicers whose readings can differ at the codes whose offset lies outside +-limit."""
    outside = [code for code in codes if abs(code.offset) > limit]
    if not outside:
        offsets = ", ".join(f"{code.offset * 1e3:+.2f}" for code in codes) or "none"
        raise CalWindowError(f"no code's offset lies outside +-{limit * 1e3:g} mV (offsets {offsets} mV), "
                             "so the bench cannot judge")
    return sum(can_differ(*pair) for code in outside for pair in code.readings.values())


def nearest_code(nulls, target):
    """Return the code whose null lies nearest target, refusing one at either end of the codes swept."""
    if not nulls:
        raise CalWindowError("no code has a measured null")
    code = min(nulls, key=lambda code: (abs(nulls[code] - target), code))
    if code in (min(nulls), max(nulls)):
        raise CalWindowError(f"code {code}, nearest {target * 1e3:+g} mV, is at the end of codes "
                             f"{min(nulls)} to {max(nulls)}, so a nearer code may lie beyond them")
    return code


def read_wave(path):
    return measure.read_wrdata(path, VECTORS)


def segment_figures(wave, vdd, start, stop, swapped):
    """Return each slicer's decisions and the preamp's mean input and output differences over one segment."""
    missing = [name for name in ["time", *VECTORS] if name not in wave]
    if missing:
        raise CalWindowError(f"the wave lacks {', '.join(missing)}")
    time = wave["time"]

    # Check swap's level over the segment
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise CalWindowError(f"the wave holds no point from {start * 1e9:g} to {stop * 1e9:g} ns")
    wrong = (wave["v(swap)"][inside] > vdd / 2) != swapped
    if np.any(wrong):
        raise CalWindowError(f"swap is {'low' if swapped else 'high'} at {time[inside][wrong][0] * 1e9:.3f} ns, "
                             f"inside the {'swapped' if swapped else 'straight'} segment")
    found = {side: decisions(time, wave[clock], wave[output], vdd / 2, start, stop)
             for side, (clock, output) in SLICERS.items()}
    short = [f"{side} {values.size}" for side, values in found.items() if values.size < WINDOW]
    if short:
        raise CalWindowError(f"the segment from {start * 1e9:g} to {stop * 1e9:g} ns holds too few decisions "
                             f"({', '.join(short)}, a reading needs {WINDOW})")
    difference = {name: wave[PREAMP[p]] - wave[PREAMP[n]] for name, (p, n) in
                  {"in": ("inp", "inn"), "out": ("outp", "outn")}.items()}
    means = {name: characterise.window_mean(time, value, start, stop) for name, value in difference.items()}
    return found, means


# Trim codes

def choose_codes(settings, folder):
    """Sweep the preamp over the codes around the middle and return those nearest +TARGET and -TARGET."""
    low, high = MIDDLE_CODE - BAND, MIDDLE_CODE + BAND
    guess = {code: (MIDDLE_CODE - code) * CODE_STEP for code in range(low, high + 1)}
    windows = {code: (value - offset.SWEEP_STEP / 2, value + offset.SWEEP_STEP / 2) for code, value in guess.items()}
    header, netlist = settings["header"], settings["netlist"]
    found, failed, _ = offset.sweep(folder, header, netlist, settings, "sweep_codes", windows)
    if failed:
        full = (-offset.SWEEP_FULL, offset.SWEEP_FULL)
        say(f"sweeping codes {sorted(failed)} again over +-{offset.SWEEP_FULL * 1e3:g} mV")
        again, failed, _ = offset.sweep(folder, header, netlist, settings, "sweep_again",
                                        {code: full for code in failed})
        if failed:
            raise CalWindowError(f"the preamp has no null at codes {sorted(failed)}")
        found.update(again)
    nulls = {code: found[code][0] for code in sorted(found)}
    chosen = [nearest_code(nulls, TARGET), nearest_code(nulls, -TARGET)]
    for code, target in zip(chosen, (TARGET, -TARGET)):
        say(f"code {code} has the null nearest {target * 1e3:+g} mV, {nulls[code] * 1e3:+.2f} mV "
            f"in the DC sweep of codes {low} to {high}")
    return chosen


# Deck

def deck(settings, code, vmid):
    vdd = settings["vdd"]
    lines = characterise.preamble(f"Purlin calibration window at {settings['corner']}, trim code {code}", settings)

    # Forwarded clock
    lines += characterise.forwarded_clock_lines(vdd, "vmid")

    # Other lanes' clock loads
    lines += [f"xother_n other fclk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 "
              f"m={OTHER_LINES}",
              f"xother_p other fclk rx_vdd rx_vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 "
              f"ps=3.94 m={OTHER_LINES}",
              f"c_other other 0 {OTHER_LINES * OTHER_STAGE_LOAD:.6g}", f"c_other_lanes fclk 0 {OTHER_CLOCK_LOAD:.6g}"]

    # Receiver in CAL mode, straight and then swapped
    swap = pwl([0.0, SWAP, SWAP + EDGE], [0.0, 0.0, vdd])
    lines += ["v_rx_vdd rx_vdd 0 {vdd}", "v_rx_vddq rx_vddq 0 {vddq_rx}",
              "xladder vref vref_hi vref_lo rx_vddq 0 vref_ladder",
              "v_cal cal_source 0 {vdd}", f"r_cal cal_source cal {SOURCE_OHMS}",
              "v_refsel refsel_source 0 0", f"r_refsel refsel_source refsel {SOURCE_OHMS}",
              f"v_swap swap_source 0 {swap}", f"r_swap swap_source swap {SOURCE_OHMS}"]
    # Drive the pad from twice vmid through 50 ohm, which the termination halves to vmid
    lines += [f"v_pad pad_source 0 {2 * vmid:.6g}", f"r_pad pad_source rx_pad {PAD_OHMS}"]
    words = "q0e q1e q2e q3e q0o q1o q2o q3o"
    lines += [f"xrx rx_pad vmid vref vref_hi vref_lo cal swap refsel {characterise.trim_nodes(code, 'rx_vdd')} fclk "
              f"{thermometer(DESKEW_CODE, 'rx_vdd')} rst lclk {words} rx_vdd 0 lane_rx"]
    lines += [f"c_{name} {name} 0 {FIFO_LOAD:.3g}" for name in words.split()]

    # Start the vmid filter settled
    lines += [f".ic v(vmid)={vmid:.6g} v(xclock_rx.xfilter.middle)={vmid:.6g}"]
    lines += characterise.transient(STOP, VECTORS, accurate=True)
    return "\n".join(lines) + "\n"


# Bench

def run_code(settings, folder, code, vmid):
    """Simulate one trim code and return its offset, gain and each slicer's decisions and readings."""
    result = characterise.simulate_klu(folder, f"code_{code:03d}", deck(settings, code, vmid))
    wave = read_wave(result.folder / "out.txt")
    segments = {"straight": (START_UP + SETTLE, SWAP), "swapped": (SWAP + SETTLE, END)}
    parts = {name: segment_figures(wave, settings["vdd"], start, stop, name == "swapped")
             for name, (start, stop) in segments.items()}
    means = {name: part[1] for name, part in parts.items()}
    found_offset, gain = offset_and_gain(means["straight"]["in"], means["straight"]["out"],
                                         means["swapped"]["in"], means["swapped"]["out"])
    found = {side: tuple(parts[name][0][side] for name in segments) for side in SLICERS}
    sets = {side: tuple(readings(values) for values in pair) for side, pair in found.items()}
    return Code(code, found_offset, gain, found, sets), means, result.seconds


def report(corner, found, means):
    head = f"{corner} code {found.code} ({found.offset * 1e3:+.2f} mV)"
    say(f"{head} gain {found.gain:.3f}, straight {means['straight']['in'] * 1e3:+.2f} mV in and "
        f"{means['straight']['out'] * 1e3:+.2f} mV out, swapped {means['swapped']['in'] * 1e3:+.2f} mV in and "
        f"{means['swapped']['out'] * 1e3:+.2f} mV out")
    for side in SLICERS:
        text = ["".join(str(value) for value in values) for values in found.decisions[side]]
        sets = ["{" + ", ".join(str(value) for value in sorted(values)) + "}" for values in found.readings[side]]
        say(f"{head} {side} straight {text[0]} swapped {text[1]}")
        say(f"{head} {side} readings straight {sets[0]} swapped {sets[1]}")


def main():
    try:
        settings = lane.environment()
        folder = settings["folder"].resolve()
        folder.mkdir(parents=True, exist_ok=True)
        say(f"corner {settings['corner']}, {settings['temp']:g} C, vdd {settings['vdd']:g} V, deskew code "
            f"{DESKEW_CODE}, swap raised at {SWAP * 1e9:g} ns, decisions from {SETTLE * 1e9:g} ns into each "
            f"{SEGMENT * 1e9:g} ns segment")

        # Find the clock pad mean and the codes side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            mean = pool.submit(characterise.clock_mean, settings, folder)
            chosen = pool.submit(choose_codes, settings, folder)
            vmid, _ = mean.result()
            codes = chosen.result()

            # Run both codes side by side
            runs = [pool.submit(run_code, settings, folder, code, vmid) for code in codes]
            results = [run.result() for run in runs]
        for found, means, seconds in results:
            say(f"code {found.code} took {seconds:.1f} CPU s")
            report(settings["corner"], found, means)
        count = outside_differ([found for found, _, _ in results])
        for found, _, _ in results:
            if abs(found.offset) <= WINDOW_LIMIT:
                say(f"code {found.code} lies inside +-{WINDOW_LIMIT * 1e3:g} mV at {found.offset * 1e3:+.2f} mV "
                    "and is not judged")
    except (CalWindowError, lane.LaneError, measure.MeasureError, characterise.CharacteriseError,
            offset.OffsetError) as error:
        print(f"cal_window: {error}", file=sys.stderr)
        return 1
    print(f"outside_differ = {count}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
