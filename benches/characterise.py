#!/usr/bin/env python3
"""Link model characterisation"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import operating_point  # noqa: E402
from run_deck import SPICEINIT  # noqa: E402
from sources import CODES, EDGE, SOURCE_OHMS, clock_source, data_source, pwl, thermometer  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
TRIM_CODE = 64
STEP = 10e-12
ACCURATE_MAX_STEP = 6e-12
TOP_LEVELS = ["wires", "serialiser", "lane_tx", "lane_rx", "clock_rx"]
CELLS = ["ser_flop", "ser_mux2", "mux2_hr", "sst_driver", "pad_esd", "term50", "vref_ladder", "vmid_filter",
         "rx_input", "preamp", "slicer", "clk_rx", "div4", "deskew_line", "deser4"]
BIT_ORDER = ROOT / "tables" / "bit_order.csv"

# Pulse response
# Fourteen cursors fitted over bits 4 to 31 give 1.75 equations an unknown, and the pad run stops one UI
# after bit 31, because its steps of at most 6 ps set the run's cost.
PULSE_WORDS = 5
PULSE_FIRST_BIT = 4
PULSE_LAST_BIT = 31
PULSE_CURSORS = 14
EQUATIONS_PER_UNKNOWN = 1.75
PULSE_PRE_CURSORS = 1
PULSE_STEP = 10e-12
PULSE_TIME_STEP = 10e-12
PULSE_RESIDUAL_LIMIT = 3e-3
# The lane bench's first ck250 rise at t = 0 captures word 0, so bit n's slot starts at 3.5 ns + n x 500 ps.
# The fitted pulse confirms it by peaking about 0.9 ns into its slot, where a word's slip would move it by 4 ns.
CAPTURE_OFFSET = 3.5e-9

# Clock lane
# The pad edge settles from the first period and fclk from the second. At ss the line passes fclk only
# from about 4.6 ns and the divider's first lclk rise after reset comes near 7.9 ns, which sets the stop.
CLOCK_MEAN_STOP = 14e-9
CLOCK_MEAN_WINDOW = 8e-9
CLOCK_MEAN_RUNS = ["clock_mean", "clock_mean_again"]
CLOCK_PATH_STOP = 8.5e-9
CLOCK_SETTLE = 2.5e-9
CLOCK_OFFSET_LIMIT = 200
RESET_END = 2e-9

# Deskew lines, started from a clock with one pulse missing as a marker
# Two lines in series swallow their first few pulses at ss, so the replica's marker comes later.
# The first edge after the gap runs up to 40 ps late at ss, so the delay is read from the second.
DESKEW_CODES = [0, 32, 64, 96, 126]
REPLICA_CODES = [0, 63, 126]
MARKER_PULSE = 2
REPLICA_MARKER_PULSE = 5
CLOCK_START = 0.2e-9
SETTLE_PERIODS = 2
LINE_DELAY_BOUND = 1.8e-9
CODE_DELAY_BOUND = 26e-12
RELATIVE_SLOPE_BOUND = 0.015
SLOPE_MARGIN = 1.25
REPLICA_RATIO = 2.05
DELAY_MARGIN = 0.1e-9
LINE_TAIL = 0.7e-9
LINE_RETRY = 1e-9

# Front end timing
# One slicer clock period before the measured edge leaves the slicer holding the old decision.
FRONT_STEP = 50e-3
FRONT_HISTORY = 1
FRONT_EDGE = 0.2e-9 + FRONT_HISTORY * PERIOD
FRONT_READ = 0.4e-9
FRONT_STOP = FRONT_EDGE + FRONT_READ + 50e-12
FRONT_EARLY = 300e-12
FRONT_LATE = 100e-12
FRONT_FIRST_POINTS = 5
FRONT_POINTS = 4
FRONT_TOLERANCE = 3e-12
FRONT_TIME_STEP = 10e-12
FRONT_LEVELS = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8]
FRONT_HEAD = [-250e-12, -200e-12, -150e-12]
FRONT_TAIL = [150e-12, 200e-12, 300e-12, 450e-12, 700e-12, 1000e-12, 1500e-12]

# Preamp
OFFSET_SWEEP = 0.09
OFFSET_SWEEP_STEP = 3e-3
OFFSET_WINDOW = 9e-3
NOISE_START = 1e6
NOISE_STOP = 20e9

KEYS = ["corner", "process", "temp_c", "vdd_v", "vddq_tx_v", "vddq_rx_v", "ui_ps", "pulse_start_ps",
        "pulse_step_ps", "pulse_low_mv", "pulse_mv", "vmid_mv", "clock_pad_ps", "clock_duty", "clock_rx_ps",
        "deskew_codes", "deskew_sclk_ps", "deskew_sclk_b_ps", "replica_codes", "replica_ps", "front_end_ps",
        "div4_ps", "preamp_gain", "preamp_bandwidth_ghz", "preamp_offset_mv", "preamp_noise_uv", "vref_mv",
        "vref_step_mv"]
NAMES = {"corner", "process"}
LISTS = {"pulse_mv", "deskew_codes", "deskew_sclk_ps", "deskew_sclk_b_ps", "replica_codes", "replica_ps",
         "preamp_offset_mv"}
HEADER_LINES = {
    "temp": r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$",
    "vdd": r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$",
    "vddq_tx": r"^[ \t]*\.param[ \t]+vddq_tx[ \t]*=[ \t]*(\S+)[ \t]*$",
    "vddq_rx": r"^[ \t]*\.param[ \t]+vddq_rx[ \t]*=[ \t]*(\S+)[ \t]*$",
}

PRINT_LOCK = threading.Lock()


class CharacteriseError(Exception):
    pass


def say(message):
    with PRINT_LOCK:
        print(f"characterise: {message}", flush=True)


# Header and netlist

def header_settings(text):
    """Return temp, vdd, vddq_tx and vddq_rx from a corner header, refusing one that lacks a line."""
    settings = {}
    for name, pattern in HEADER_LINES.items():
        found = re.findall(pattern, text, re.M | re.I)
        if len(found) != 1:
            raise CharacteriseError(f"the header holds {len(found)} {name} lines, expected one")
        try:
            settings[name] = float(found[0])
        except ValueError:
            raise CharacteriseError(f"the header's {name} value {found[0]!r} is not a number") from None
    process = re.findall(r"corners/(\w+?)(?:_mm)?\.spice", text)
    if process:
        settings["process"] = process[0]
    first = text.splitlines()[0].strip() if text.strip() else ""
    if re.fullmatch(r"\*\s*\w+", first):
        settings["corner"] = first[1:].strip()
    return settings


def rewrite_header(text, temp=None, vdd=None, vddq_tx=None, vddq_rx=None):
    """Return the header with its .temp and supply .param lines replaced by the values given."""
    header_settings(text)
    values = {"temp": temp, "vdd": vdd, "vddq_tx": vddq_tx, "vddq_rx": vddq_rx}
    for name, value in values.items():
        if value is None:
            continue
        line = f".temp {value:g}" if name == "temp" else f".param {name}={value:g}"
        text = re.sub(HEADER_LINES[name], line, text, count=1, flags=re.M | re.I)
    return text


def check_inputs(header, netlist):
    """Refuse a header or cell netlist that is missing or cannot serve the decks."""
    header, netlist = Path(header), Path(netlist)
    for label, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise CharacteriseError(f"the {label} {path} is not a file")
    try:
        header_text = header.read_text()
        netlist_text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"cannot read the header or netlist ({error})") from None
    if not re.search(r"^\s*\.(include|lib)\s", header_text, re.M | re.I):
        raise CharacteriseError(f"the header {header} includes no kit models")
    found = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise CharacteriseError(f"the netlist {netlist} defines no subcircuit {', '.join(missing)}")
    return dict(header_settings(header_text), path=header.resolve())


def bit_order(path=BIT_ORDER):
    """Return the serialiser input that carries each bit of a chunk, bit 0 first in time."""
    path = Path(path)
    if not path.is_file():
        return [f"d{index}" for index in range(8)]
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        order = {int(row["bit"]): row["serialiser_input"].strip() for row in rows}
    except (KeyError, ValueError, AttributeError):
        raise CharacteriseError(f"{path} lacks integer bit and serialiser_input columns") from None
    inputs = [order.get(index) for index in range(8)]
    if sorted(order) != list(range(8)) or sorted(inputs) != [f"d{index}" for index in range(8)]:
        raise CharacteriseError(f"{path} does not map bits 0 to 7 onto d0 to d7 once each")
    return inputs


# Params file

def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def write_params(path, params, comments=()):
    """Write every key of the model's params file, one a line."""
    missing = [key for key in KEYS if key not in params]
    unknown = [key for key in params if key not in KEYS]
    if missing or unknown:
        raise CharacteriseError(f"params lack {missing} or hold unknown {unknown}")
    lines = [f"# {comment}" for comment in comments]
    for key in KEYS:
        value = params[key]
        values = value if key in LISTS else [value]
        lines.append(f"{key} " + " ".join(format_value(item) for item in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Read a params file, refusing a missing, unknown, repeated or garbled key."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"cannot read params file {path} ({error})") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, *words = line.split()
        where = f"{path} line {number}"
        if key not in KEYS:
            raise CharacteriseError(f"{where}: unknown key {key!r}")
        if key in params:
            raise CharacteriseError(f"{where}: {key} given twice")
        if not words:
            raise CharacteriseError(f"{where}: {key} has no value")
        if key in NAMES:
            if len(words) != 1:
                raise CharacteriseError(f"{where}: {key} takes one name")
            params[key] = words[0]
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{where}: {key} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"{where}: {key} holds a non-finite value")
        if key not in LISTS and len(values) != 1:
            raise CharacteriseError(f"{where}: {key} takes one value, got {len(values)}")
        params[key] = values if key in LISTS else values[0]
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise CharacteriseError(f"{path}: missing {', '.join(missing)}")

    # Check the lengths that the model relies on
    lengths = {
        "deskew_sclk_ps": len(params["deskew_codes"]),
        "deskew_sclk_b_ps": len(params["deskew_codes"]),
        "replica_ps": len(params["replica_codes"]),
        "preamp_offset_mv": CODES + 1,
    }
    for key, length in lengths.items():
        if len(params[key]) != length:
            raise CharacteriseError(f"{path}: {key} holds {len(params[key])} values, expected {length}")
    if params["deskew_codes"][0] != 0 or params["deskew_codes"][-1] != CODES - 1:
        raise CharacteriseError(f"{path}: deskew_codes must run from 0 to {CODES - 1}")
    if params["pulse_step_ps"] <= 0 or len(params["pulse_mv"]) * params["pulse_step_ps"] < 14 * params["ui_ps"]:
        raise CharacteriseError(f"{path}: pulse_mv covers less than 14 UI")
    return params


# Simulation

@dataclass
class Result:
    name: str
    folder: Path
    log: str
    seconds: float


def simulate(folder, name, text):
    """Run one ngspice deck in its own folder and return its log and CPU seconds."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (run / "deck.sp").write_text(text)
    with open(run / "ngspice.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (run / "ngspice.log").read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime
    problems = [line for line in log.splitlines()
                if re.search(r"error|aborted|timestep too small|singular matrix", line, re.I)]
    if process.returncode != 0 or problems:
        detail = "; ".join(problems[-3:]) or f"exit code {process.returncode}"
        raise CharacteriseError(f"ngspice failed in run {name}: {detail} (log in {run / 'ngspice.log'})")
    say(f"run {name} took {seconds:.1f} CPU s")
    return Result(name, run, log, seconds)


def preamble(title, settings):
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".include {ROOT / 'spice' / 'top' / (name + '.spice')}" for name in TOP_LEVELS]
    lines.append(f".include {ROOT / 'channel' / 'package.spice'}")
    return lines


def simulate_klu(folder, name, text):
    """Run one deck with KLU from the operating point that the default solver finds for it first."""
    runs = {}

    def one(part, deck_text):
        runs[part] = simulate(folder, f"{name}/{part}", deck_text)

    try:
        operating_point.run_from_operating_point(text, one, folder / name)
    except operating_point.OperatingPointError as error:
        raise CharacteriseError(f"run {name}: {error}") from None
    klu = runs["klu"]
    return Result(name, klu.folder, klu.log, runs["operating_point"].seconds + klu.seconds)


def transient(stop, vectors, output="out.txt", step=STEP, accurate=False):
    """Return the transient lines, accurate=True for runs whose edges pass the deskew line or the package.

    Those runs integrate like the lane, by the trapezoidal rule at steps of at most 6 ps, because the
    deskew line's delay grows with the step (doc/notes/lane_time_step.md)."""
    if accurate:
        method, limit = "trap", f" 0 {ACCURATE_MAX_STEP:.3g}"
    else:
        method, limit = "gear", ""
    # Keep only the written vectors, since ngspice otherwise holds every node of a long run in memory
    return [f".save {' '.join(vectors)}", f".option method={method}", ".control", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=10", f"tran {step:.3g} {stop:.6g}{limit}",
            f"wrdata {output} {' '.join(vectors)}", "quit", ".endc", ".end"]


def trim_nodes(code, high):
    return " ".join(high if (code >> bit) & 1 else "0" for bit in range(6, -1, -1))


def echoed(log, name):
    """Return the number that a deck echoed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise CharacteriseError(f"the run did not report {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise CharacteriseError(f"the run reported {name} as {found[0]!r}") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"the run reported {name} as {found[0]}")
    return value


def read_table(path, count):
    """Read an ngspice wrdata table of any scale, returning its columns."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"cannot read {path} ({error})") from None
    if data.ndim != 2 or data.shape[1] != count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path} is not a table of {count} finite columns")
    return data.T


def check(value, low, high, label, unit=""):
    if not low <= value <= high:
        raise CharacteriseError(f"{label} of {value:.4g}{unit} is implausible (expected {low:g} to {high:g}{unit})")
    return value


# Pulse response

@dataclass
class PulseFit:
    start: float
    step: float
    low: float
    pulse: np.ndarray
    residual: float
    pre_cursor: float
    low_spread: float


def fit_pulse(time, voltage, bits, origin, first, last, ui=UI, step=PULSE_STEP, cursors=PULSE_CURSORS,
              pre=PULSE_PRE_CURSORS, history=None):
    """Fit the waveform at each phase of the UI as a constant plus the cursors of the recent bits.

    Bit n's slot starts at origin + n ui. Pulse sample j lies j step after a bit's slot start.
    With history set, every bit before the first is taken to have that value."""
    time = measure._time_base(time)
    voltage = measure._signal(voltage, time, "voltage")
    bits = measure._bits(bits, "bits")
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-15 or per_ui < 1:
        raise CharacteriseError("the pulse step must divide the UI")
    if history is None and first < cursors - 1:
        raise CharacteriseError(f"bit {first} has fewer than {cursors - 1} bits before it")
    if first < 0 or last + pre >= bits.size or last - first + 1 < EQUATIONS_PER_UNKNOWN * (cursors + pre + 1):
        raise CharacteriseError(f"bits {first} to {last} leave too few equations for {cursors + pre} cursors")
    rows = np.arange(first, last + 1)
    padded = np.concatenate((np.full(cursors, 0 if history is None else history), bits))

    # Build the bit matrix, newest bit first
    shifts = np.arange(-pre, cursors)
    design = np.column_stack([np.ones(rows.size)] +
                             [padded[rows - shift + cursors] for shift in shifts]).astype(float)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise CharacteriseError("the bit pattern cannot separate the cursors")

    pulse = np.zeros(cursors * per_ui)
    lows, errors, pre_cursors = [], [], [0.0]
    for phase in range(per_ui):
        moments = origin + rows * ui + phase * step
        if moments[0] < time[0] or moments[-1] > time[-1]:
            raise CharacteriseError("the fitted bits reach outside the waveform")
        target = np.interp(moments, time, voltage)
        solution, _, _, _ = np.linalg.lstsq(design, target, rcond=None)
        errors.append(target - design @ solution)
        lows.append(solution[0])
        pre_cursors += list(solution[1:1 + pre])
        pulse[phase + per_ui * np.arange(cursors)] = solution[1 + pre:]
    residual = float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))
    return PulseFit(start=0.0, step=step, low=float(np.mean(lows)), pulse=pulse, residual=residual,
                    pre_cursor=float(np.max(np.abs(pre_cursors))), low_spread=float(np.ptp(lows)))


def stream_bits():
    return measure.prbs7(PULSE_WORDS * 8)


def data_sources(bits, vdd, order):
    """Drive the serialiser inputs as the lane bench does, bit k of each chunk on its input."""
    words = np.asarray(bits).reshape(-1, 8)
    return "".join(data_source(name, words[:, index], vdd) for index, name in enumerate(order))


def pulse_deck(settings, bits, order, last=PULSE_LAST_BIT):
    vdd = settings["vdd"]
    lines = preamble(f"Purlin pulse response at {settings['corner']}", settings)
    lines += ["v_tx_vdd tx_vdd 0 {vdd}", "v_tx_vddq tx_vddq 0 {vddq_tx}", "v_rx_vdd rx_vdd 0 {vdd}",
              "v_rx_vddq rx_vddq 0 {vddq_rx}", "v_vmid vmid 0 {vddq_tx/4}"]
    sources = clock_source("ck250", 4e-9, vdd) + clock_source("ck500", 2e-9, vdd)
    sources += clock_source("ck1g", 1e-9, vdd) + data_sources(bits, vdd, order)
    lines.append(sources.rstrip())

    # Transmitter, package and the receiver front end in mission mode with its slicers idle
    lines += ["xtx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g tx_pad tx_vddq tx_vdd 0 lane_tx",
              "xpackage tx_pad rx_pad 0 package"]
    lines += front_end_lines("", "rx_pad", "clock_high", "0", "rx_vdd")
    lines += ["v_clock_high clock_high 0 {vdd}",
              "xesd rx_pad rx_vdd 0 pad_esd", "xterm rx_pad 0 term50", "cpad rx_pad 0 {c_pad_metal}",
              "xladder vref vref_hi vref_lo rx_vddq 0 vref_ladder"]
    stop = CAPTURE_OFFSET + (last + 1) * UI + PULSE_TIME_STEP
    lines += transient(stop, ["v(rx_pad)"], step=PULSE_TIME_STEP, accurate=True)
    return "\n".join(lines) + "\n", stop


def front_end_lines(suffix, pad, clock, clock_b, supply):
    """Return rx_input, the preamp at code 64 and both slicers with the lane's wire loads."""
    s = suffix
    return [f"xinput{s} {pad} vmid vref vref_hi vref_lo 0 0 0 inp{s} inn{s} {supply} 0 rx_input",
            f"xpreamp{s} inp{s} inn{s} {trim_nodes(TRIM_CODE, supply)} outp{s} outn{s} {supply} 0 preamp",
            f"xeven{s} outp{s} outn{s} {clock} qe{s} qe_b{s} {supply} 0 slicer",
            f"xodd{s} outp{s} outn{s} {clock_b} qo{s} qo_b{s} {supply} 0 slicer",
            f"cinp{s} inp{s} 0 {{c_rx_input}}", f"cinn{s} inn{s} 0 {{c_rx_input}}",
            f"coutp{s} outp{s} 0 {{c_preamp_out}}", f"coutn{s} outn{s} 0 {{c_preamp_out}}",
            f"cqe{s} qe{s} 0 {{c_slicer_out}}", f"cqo{s} qo{s} 0 {{c_slicer_out}}"]


def pulse_response(settings, folder, order):
    # Take the bits before the stream as zeros, because PRBS7 from seed 0x7F starts with six zeros
    # and the pad has settled low from its operating point before the first slot.
    bits = stream_bits()
    text, _ = pulse_deck(settings, bits, order)
    result = simulate_klu(folder, "pulse", text)
    wave = measure.read_wrdata(result.folder / "out.txt", ["v(rx_pad)"])
    last = PULSE_LAST_BIT
    fit = fit_pulse(wave["time"], wave["v(rx_pad)"], bits, CAPTURE_OFFSET, PULSE_FIRST_BIT, last, history=0)
    peak = float(np.max(fit.pulse))
    say(f"pulse fit over bits {PULSE_FIRST_BIT} to {last}: rms residual {fit.residual * 1e3:.2f} mV, "
        f"low {fit.low * 1e3:.1f} mV (spread {fit.low_spread * 1e3:.2f} mV), peak {peak * 1e3:.1f} mV at "
        f"{np.argmax(fit.pulse) * PULSE_STEP * 1e12:.0f} ps, largest pre-cursor {fit.pre_cursor * 1e3:.2f} mV")
    if fit.residual > PULSE_RESIDUAL_LIMIT:
        raise CharacteriseError(f"the pulse fit leaves {fit.residual * 1e3:.2f} mV rms, more than "
                                f"{PULSE_RESIDUAL_LIMIT * 1e3:.0f} mV")
    if fit.pre_cursor > 0.05 * peak:
        raise CharacteriseError(f"the pad answers a bit {fit.pre_cursor * 1e3:.1f} mV before its slot starts, "
                                "so the stream's time base is wrong")
    check(peak * 1e3, 30, 500, "the pulse peak", " mV")
    check(np.argmax(fit.pulse) * PULSE_STEP * 1e12, 200, 1500, "the pulse peak's time after its slot start", " ps")
    check(fit.low * 1e3, -50, 100, "the pad low level", " mV")
    return fit, result.seconds


def step_shape(pulse, per_ui):
    """Return the normalised step response built from a pulse response, and its 50% sample time."""
    pulse = np.asarray(pulse, dtype=float)
    step = np.array([pulse[index::-per_ui].sum() for index in range(pulse.size)])
    if step[-1] <= 0:
        raise CharacteriseError("the pulse response gives a step that never rises")
    step = step / step[-1]
    above = np.flatnonzero(step >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise CharacteriseError("the step shape never crosses its middle")
    index = above[0]
    half = index - 1 + (0.5 - step[index - 1]) / (step[index] - step[index - 1])
    return step, half


# Clock lane

def clock_source_marked(name, vdd, stop, marker=MARKER_PULSE):
    """Drive a 1 GHz clock through the source resistance with one pulse left out as a marker."""
    times, levels = [0.0], [0.0]
    pulse = 0
    while CLOCK_START + pulse * PERIOD < stop:
        if pulse != marker:
            rise = CLOCK_START + pulse * PERIOD
            times += [rise, rise + EDGE, rise + PERIOD / 2, rise + PERIOD / 2 + EDGE]
            levels += [0.0, vdd, vdd, 0.0]
        pulse += 1
    return (f"v_{name} {name}_source 0 {pwl(times, levels)}\n"
            f"r_{name} {name}_source {name} {SOURCE_OHMS}")


def marker_time(marker=MARKER_PULSE):
    return CLOCK_START + marker * PERIOD


def clock_tx_lines():
    return ["v_txclk_vdd txclk_vdd 0 {vdd}", "v_txclk_vddq txclk_vddq 0 {vddq_tx}",
            "xtx_clock ck1g_clock tx_clock_pad txclk_vddq txclk_vdd 0 clock_tx",
            "xpackage_clock tx_clock_pad rx_clock_pad 0 package"]


def forwarded_clock_lines(vdd, vmid):
    """Return the forwarded clock from ck1g through clock_tx and the package to clock_rx, giving fclk."""
    return clock_tx_lines() + [clock_source("ck1g_clock", PERIOD, vdd).rstrip(),
                               "v_rxclk_vdd rxclk_vdd 0 {vdd}",
                               f"v_rst rst_source 0 pwl(0 {vdd} {RESET_END:.6g} {vdd} {RESET_END + EDGE:.6g} 0)",
                               f"r_rst rst_source rst {SOURCE_OHMS}",
                               f"xclock_rx rx_clock_pad {vmid} fclk rst rclk250 rxclk_vdd 0 clock_rx"]


def clock_mean(settings, folder):
    """Return the clock pad's mean over whole periods, the settled vmid.

    The filter's first resistor is small enough that a filter started away from the mean pulls the pad
    with it, so a second run starts the filter at the first run's mean.
    """
    vdd = settings["vdd"]
    start = settings["vddq_tx"] / 4
    seconds = 0.0
    for name in CLOCK_MEAN_RUNS:
        lines = preamble(f"Purlin clock pad mean at {settings['corner']}", settings)
        lines += clock_tx_lines() + [clock_source("ck1g_clock", PERIOD, vdd).rstrip(),
                                     "v_rxclk_vdd rxclk_vdd 0 {vdd}",
                                     "xesd rx_clock_pad rxclk_vdd 0 pad_esd", "xterm rx_clock_pad 0 term50",
                                     "xfilter rx_clock_pad vmid 0 vmid_filter", "cpad rx_clock_pad 0 {c_pad_metal}",
                                     f".ic v(vmid)={start:.6g} v(xfilter.middle)={start:.6g}"]
        lines += transient(CLOCK_MEAN_STOP, ["v(rx_clock_pad)"])
        result = simulate_klu(folder, name, "\n".join(lines) + "\n")
        seconds += result.seconds
        wave = measure.read_wrdata(result.folder / "out.txt", ["v(rx_clock_pad)"])
        vmid = window_mean(wave["time"], wave["v(rx_clock_pad)"], CLOCK_MEAN_STOP - CLOCK_MEAN_WINDOW,
                           CLOCK_MEAN_STOP)
        say(f"vmid {vmid * 1e3:.2f} mV with the filter started at {start * 1e3:.2f} mV")
        check(vmid / settings["vddq_tx"], 0.15, 0.35, "vmid against vddq_tx")
        start = vmid
    return vmid, seconds


def window_mean(time, voltage, start, stop):
    inside = (time >= start) & (time <= stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(moments, time, voltage)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(moments)) / (stop - start))


def rising_after(edges, moments):
    """Return, for each moment, the first edge after it (nan where there is none)."""
    index = np.searchsorted(edges, moments, side="right")
    found = np.full(len(moments), np.nan)
    inside = index < len(edges)
    found[inside] = edges[index[inside]]
    return found


def clock_path(settings, folder, vmid):
    vdd = settings["vdd"]
    half = vdd / 2
    lines = preamble(f"Purlin clock path at {settings['corner']}", settings)
    lines += forwarded_clock_lines(vdd, "vmid_filtered")
    lines += ["v_rx_vdd rx_vdd 0 {vdd}"] + slicer_inputs() + loaded_line("", "fclk", 0)
    lines += [f".ic v(vmid_filtered)={vmid:.6g} v(xclock_rx.xfilter.middle)={vmid:.6g}"]
    vectors = ["v(ck1g_clock)", "v(rx_clock_pad)", "v(vmid_filtered)", "v(fclk)", "v(sclk)", "v(lclk)"]
    lines += transient(CLOCK_PATH_STOP, vectors, accurate=True)
    result = simulate_klu(folder, "clock_path", "\n".join(lines) + "\n")
    wave = measure.read_wrdata(result.folder / "out.txt", vectors)
    time = wave["time"]
    pad = wave["v(rx_clock_pad)"]

    # Pad crossings of vmid and the transmitter clock edges they follow
    source = measure.crossings(time, wave["v(ck1g_clock)"], half, "rise")
    pad_rise = measure.crossings(time, pad, vmid, "rise")
    pad_fall = measure.crossings(time, pad, vmid, "fall")
    fclk = measure.crossings(time, wave["v(fclk)"], half, "rise")
    sclk = measure.crossings(time, wave["v(sclk)"], half, "rise")
    lclk = measure.crossings(time, wave["v(lclk)"], half, "rise")
    late = source[(source > CLOCK_SETTLE) & (source < CLOCK_PATH_STOP - 2 * PERIOD)]
    if len(late) < 2:
        raise CharacteriseError("the clock path run shows too few transmitter clock edges")
    pad_edges = rising_after(pad_rise, late)
    clock_pad = float(np.median(pad_edges - late))
    falls = rising_after(pad_fall, pad_edges)
    nexts = rising_after(pad_rise, pad_edges)
    duty = float(np.median((falls - pad_edges) / (nexts - pad_edges)))
    clock_rx = float(np.median(rising_after(fclk, pad_edges) - pad_edges))
    # Read the line from fclk edges a period after the settle, so its own first pulses have passed
    fclk_late = fclk[(fclk > CLOCK_SETTLE + PERIOD) & (fclk < CLOCK_PATH_STOP - PERIOD)]
    line_code0 = float(np.median(rising_after(sclk, fclk_late) - fclk_late))

    # Divider delay from the sclk edge that clocks each lclk edge
    lclk_late = lclk[lclk > CLOCK_SETTLE]
    if len(lclk_late) < 1:
        raise CharacteriseError("the clock path run shows no late lclk edge")
    previous = np.array([sclk[sclk < edge][-1] for edge in lclk_late])
    div4 = float(np.median(lclk_late - previous))
    vmid_drift = float(np.ptp(wave["v(vmid_filtered)"][time > CLOCK_SETTLE]))
    if np.any(np.isnan([clock_pad, duty, clock_rx, line_code0])):
        raise CharacteriseError("the clock path run is missing an edge")
    say(f"clock pad {clock_pad * 1e12:.0f} ps after ck1g, duty {duty:.3f}, receiver {clock_rx * 1e12:.0f} ps, "
        f"div4 {div4 * 1e12:.0f} ps, fclk to sclk at code 0 {line_code0 * 1e12:.0f} ps (within one period), "
        f"vmid moved {vmid_drift * 1e3:.2f} mV")
    check(clock_pad * 1e12, 0, 1000, "clock_pad_ps")
    check(duty, 0.4, 0.6, "the clock duty")
    check(clock_rx * 1e12, 30, 800, "clock_rx_ps")
    check(div4 * 1e12, 50, 500, "div4_ps")
    return {"clock_pad_ps": clock_pad * 1e12, "clock_duty": duty, "clock_rx_ps": clock_rx * 1e12,
            "div4_ps": div4 * 1e12, "line_code0_ps": line_code0 * 1e12}, result.seconds


# Deskew lines

def marked_delay(time, reference, output, threshold, marker, settle_periods=SETTLE_PERIODS, period=PERIOD):
    """Return the delay from reference rises to output rises, whole periods counted from the marker.

    The reference clock leaves out its rise at marker. The output's gap shows which of its rises
    answers which reference rise, and the delay itself is the median over the rises that follow the
    gap by settle_periods or more."""
    ref = measure.crossings(time, reference, threshold, "rise")
    out = measure.crossings(time, output, threshold, "rise")
    spacing = np.diff(out)
    gaps = np.flatnonzero((spacing > 1.5 * period) & (out[:-1] > marker - period))
    if gaps.size == 0:
        raise CharacteriseError("the output shows no gap for the missing reference pulse")
    missing = out[gaps[0]] + period
    coarse = missing - marker
    late = ref[(ref > missing + (settle_periods - 0.5) * period - coarse) & (ref + coarse + period / 2 < time[-1])]
    if late.size < 1:
        raise CharacteriseError("too few reference rises after the gap; the run is too short")
    index = np.clip(np.searchsorted(out, late + coarse), 1, len(out) - 1)
    nearest = np.where(np.abs(out[index] - late - coarse) < np.abs(out[index - 1] - late - coarse),
                       out[index], out[index - 1])
    delay = float(np.median(nearest - late))
    if abs(delay - coarse) > period / 4:
        raise CharacteriseError(f"the late delay {delay * 1e12:.0f} ps disagrees with the gap's "
                                f"{coarse * 1e12:.0f} ps")
    return delay, late + delay


def loaded_line(suffix, fclk, code):
    """Return a deskew line loaded as in lane_rx: both slicers, div4, both deser4 and the wire loads."""
    s = suffix
    return [f"xline{s} {fclk} {thermometer(code, 'rx_vdd')} sclk{s} sclk_b{s} rx_vdd 0 deskew_line",
            f"xeven{s} slicer_p slicer_n sclk{s} qe{s} qe_b{s} rx_vdd 0 slicer",
            f"xodd{s} slicer_p slicer_n sclk_b{s} qo{s} qo_b{s} rx_vdd 0 slicer",
            f"xdiv{s} sclk{s} rst lclk{s} rx_vdd 0 div4",
            f"xdeser_even{s} qe{s} sclk{s} lclk{s} q0e{s} q1e{s} q2e{s} q3e{s} rx_vdd 0 deser4",
            f"xdeser_odd{s} qo{s} sclk_b{s} lclk{s} q0o{s} q1o{s} q2o{s} q3o{s} rx_vdd 0 deser4",
            f"csclk{s} sclk{s} 0 {{c_slicer_clock}}", f"csclk_b{s} sclk_b{s} 0 {{c_slicer_clock}}",
            f"cqe{s} qe{s} 0 {{c_slicer_out}}", f"cqo{s} qo{s} 0 {{c_slicer_out}}",
            f"clclk{s} lclk{s} 0 {{c_lclk}}"]


def slicer_inputs():
    return ["v_slicer_p slicer_p 0 0.40", "v_slicer_n slicer_n 0 0.39"]


def line_stop(delay_bound, marker=MARKER_PULSE):
    """Return a run length that shows the marker gap and one settled edge after it, with sclk_b."""
    return marker_time(marker) + SETTLE_PERIODS * PERIOD + delay_bound + LINE_TAIL


def next_bound(delays, code, first_bound=LINE_DELAY_BOUND):
    """Return an upper bound on the delay at code, extrapolated from the codes measured so far.

    With one code known, the delay may grow by RELATIVE_SLOPE_BOUND of it a code, as at ss."""
    known = sorted(delays)
    if not known:
        return first_bound
    last = known[-1]
    if len(known) == 1:
        return delays[last] * (1 + RELATIVE_SLOPE_BOUND * (code - last)) + DELAY_MARGIN
    before = known[-2]
    slope = (delays[last] - delays[before]) / (last - before)
    return delays[last] + SLOPE_MARGIN * max(slope, 0.0) * (code - last) + DELAY_MARGIN


def sweep_codes(codes, measure_code, bound_for):
    """Measure codes in rising order, each run as short as the codes before it allow.

    A run that ends before its settled edge is repeated once, 1 ns longer."""
    results, delays, seconds = {}, {}, 0.0
    for code in codes:
        bound = bound_for(delays, code)
        for attempt in range(2):
            try:
                result, cost = measure_code(code, bound)
                break
            except CharacteriseError as error:
                if attempt or "too short" not in str(error):
                    raise
                seconds += getattr(error, "seconds", 0.0)
                say(f"code {code}: {error}; repeating with a longer run")
                bound += LINE_RETRY
        seconds += cost
        results[code] = result
        delays[code] = result[0] if isinstance(result, tuple) else result
    return results, seconds


def deskew_run(settings, folder, code, bound=None):
    """Measure fclk rising to sclk rising and to sclk_b rising of one lane-loaded line."""
    vdd = settings["vdd"]
    stop = line_stop(LINE_DELAY_BOUND + code * CODE_DELAY_BOUND if bound is None else bound)
    lines = preamble(f"Purlin deskew line at {settings['corner']}, code {code}", settings)
    lines += ["v_rx_vdd rx_vdd 0 {vdd}", "v_rst rst 0 0"] + slicer_inputs()
    lines += [clock_source_marked("fclk", vdd, stop), "c_fclk fclk 0 {c_fclk}"] + loaded_line("", "fclk", code)
    vectors = ["v(fclk)", "v(sclk)", "v(sclk_b)"]
    lines += transient(stop, vectors, accurate=True)
    result = simulate_klu(folder, f"deskew_{code:03d}", "\n".join(lines) + "\n")
    wave = measure.read_wrdata(result.folder / "out.txt", vectors)
    time, half = wave["time"], vdd / 2
    try:
        delay, edges = marked_delay(time, wave["v(fclk)"], wave["v(sclk)"], half, marker_time())
        sclk_b = measure.crossings(time, wave["v(sclk_b)"], half, "rise")
        after = rising_after(sclk_b, edges)
        if np.all(np.isnan(after)):
            raise CharacteriseError("sclk_b never rises after the settled sclk edge; the run is too short")
    except CharacteriseError as error:
        failure = CharacteriseError(f"deskew code {code}: {error}")
        failure.seconds = result.seconds
        raise failure from None
    delay_b = delay + float(np.nanmedian(after - edges))
    rise = rise_time(time, wave["v(sclk)"], vdd, edges)
    return (delay, delay_b, rise), result.seconds


def replica_run(settings, folder, code, bound=None):
    """Measure fclk rising to the second series replica line's sclk rising."""
    vdd = settings["vdd"]
    bound = 2 * (LINE_DELAY_BOUND + code * CODE_DELAY_BOUND) if bound is None else bound
    stop = line_stop(bound, REPLICA_MARKER_PULSE)
    enables = thermometer(code, "rx_vdd")
    lines = preamble(f"Purlin series replica at {settings['corner']}, code {code}", settings)
    lines += ["v_rx_vdd rx_vdd 0 {vdd}", clock_source_marked("fclk", vdd, stop, REPLICA_MARKER_PULSE),
              "c_fclk fclk 0 {c_fclk}",
              f"xfirst fclk {enables} middle middle_b rx_vdd 0 deskew_line",
              f"xsecond middle {enables} replica replica_b rx_vdd 0 deskew_line",
              "xflop 0 replica flop rx_vdd 0 ser_flop"]
    vectors = ["v(fclk)", "v(replica)"]
    lines += transient(stop, vectors, accurate=True)
    result = simulate_klu(folder, f"replica_{code:03d}", "\n".join(lines) + "\n")
    wave = measure.read_wrdata(result.folder / "out.txt", vectors)
    try:
        delay, _ = marked_delay(wave["time"], wave["v(fclk)"], wave["v(replica)"], vdd / 2,
                                marker_time(REPLICA_MARKER_PULSE))
    except CharacteriseError as error:
        failure = CharacteriseError(f"replica code {code}: {error}")
        failure.seconds = result.seconds
        raise failure from None
    return delay, result.seconds


def deskew_table(settings, folder):
    return sweep_codes(DESKEW_CODES, lambda code, bound: deskew_run(settings, folder, code, bound), next_bound)


def replica_table(settings, folder, lines):
    """Measure the replica, bounding its delay by twice the lane-loaded line's at each code."""
    codes = sorted(lines)
    sclk = [lines[code][0] for code in codes]

    def bound_for(delays, code):
        return REPLICA_RATIO * float(np.interp(code, codes, sclk)) + DELAY_MARGIN

    return sweep_codes(REPLICA_CODES, lambda code, bound: replica_run(settings, folder, code, bound), bound_for)


def rise_time(time, voltage, vdd, edges):
    """Return the median 10-90% rise time of the edges whose 50% crossings are given."""
    low = measure.crossings(time, voltage, 0.1 * vdd, "rise")
    high = measure.crossings(time, voltage, 0.9 * vdd, "rise")
    starts = np.array([low[low < edge][-1] for edge in edges if np.any(low < edge)])
    ends = rising_after(high, starts)
    return float(np.nanmedian(ends - starts))


def clock_path_offset(real_ps, table_ps, period_ps=PERIOD * 1e12, limit_ps=CLOCK_OFFSET_LIMIT):
    """Return how much later the real fclk reaches sclk at code 0 than the table's source edge does.

    The tables are driven from a clean source edge and give each code's step. The clock path run drives
    the line from clk_rx, whose edge is slower at the cold slow corner, and gives its delay at code 0.
    Only the delay modulo a period is measured there, so the difference is folded into half a period.
    """
    offset = (real_ps - table_ps + period_ps / 2) % period_ps - period_ps / 2
    if abs(offset) > limit_ps:
        raise CharacteriseError(f"the real fclk and the table disagree by {offset:.0f} ps at code 0")
    return offset


def check_table(codes, delays, label, step_low=2e-12, step_high=45e-12):
    steps = np.diff(delays) / np.diff(codes)
    if np.any(steps < step_low) or np.any(steps > step_high):
        raise CharacteriseError(f"{label} steps of {np.round(steps * 1e12, 1)} ps a code are implausible")


# Front end timing

def find_flip(decide, early, late, tolerance, points=1, first_points=0):
    """Return the time where decide turns from True (early) to False (late).

    The first round asks for both ends and first_points times between them. Each further round asks
    for points times spread inside the bracket, so points = 1 is a bisection."""
    inside = list(np.linspace(early, late, first_points + 2)[1:-1])
    answers = list(decide([early] + inside + [late]))
    if not answers[0] or answers[-1]:
        raise CharacteriseError(f"the decision does not flip between {early * 1e12:.0f} and {late * 1e12:.0f} ps "
                                f"(gives {[bool(answer) for answer in answers]})")
    for moment, answer in zip(inside, answers[1:-1]):
        if answer:
            early = moment
        else:
            late = moment
            break
    while late - early > tolerance:
        times = list(np.linspace(early, late, points + 2)[1:-1])
        answers = list(decide(times))
        for moment, answer in zip(times, answers):
            if answer:
                early = moment
            else:
                late = moment
                break
    return 0.5 * (early + late)


def front_end_deck(settings, vmid, steps, rising, shape, half_sample, clock_rise):
    """Return a deck of one front end copy for each pad step time, all sampled at one sclk edge."""
    vdd = settings["vdd"]
    old, new = (vmid - FRONT_STEP, vmid + FRONT_STEP) if rising else (vmid + FRONT_STEP, vmid - FRONT_STEP)
    lines = preamble(f"Purlin front end timing at {settings['corner']}", settings)
    lines += ["v_rx_vdd rx_vdd 0 {vdd}", "v_rx_vddq rx_vddq 0 {vddq_rx}", f"v_vmid vmid 0 {vmid:.6g}",
              "xladder vref vref_hi vref_lo rx_vddq 0 vref_ladder"]

    # Slicer clocks with the deskew line's edge, rising at FRONT_EDGE
    ramp = clock_rise / 0.8
    times, levels, times_b, levels_b = [0.0], [0.0], [0.0], [vdd]
    for rise in np.arange(FRONT_EDGE - FRONT_HISTORY * PERIOD, FRONT_STOP, PERIOD):
        start = rise - ramp / 2
        fall = start + PERIOD / 2
        times += [start, start + ramp, fall, fall + ramp]
        levels += [0.0, vdd, vdd, 0.0]
        times_b += [start, start + ramp, fall, fall + ramp]
        levels_b += [vdd, 0.0, 0.0, vdd]
    lines += [f"v_sclk sclk 0 {pwl(times, levels)}", f"v_sclk_b sclk_b 0 {pwl(times_b, levels_b)}"]

    # Pad steps through the real pad edge's crossings, 50% at each step time
    offsets, fractions = edge_points(shape, half_sample)
    for index, moment in enumerate(steps):
        times = [0.0] + list(moment + offsets)
        levels = [old] + list(old + (new - old) * fractions)
        lines.append(f"v_pad{index} pad{index} 0 {pwl(times, levels)}")
        lines += front_end_lines(f"_{index}", f"pad{index}", "sclk", "sclk_b", "rx_vdd")
        lines.append(f"csclk_{index} sclk 0 {{c_slicer_clock}}")
    vectors = [f"v(qe_{index})" for index in range(len(steps))]
    lines += transient(FRONT_STOP, vectors, step=FRONT_TIME_STEP)
    return "\n".join(lines) + "\n"


def edge_points(shape, half_sample, step=PULSE_STEP, levels=FRONT_LEVELS, head=FRONT_HEAD, tail=FRONT_TAIL):
    """Return a few points of the step, as times from its 50% crossing and fractions of the step.

    The edge points are the first crossings of levels. The foot before them and the slow tail after
    them are read at the head and tail times from the shape smoothed over 50 ps, and the last point is
    the settled level. A PWL through them keeps the real edge without the fit's sample noise, whose
    10 ps corners held the front end runs to tiny time steps."""
    shape = np.asarray(shape, dtype=float)
    crossings = []
    for level in levels:
        above = np.flatnonzero(shape >= level)
        if above.size == 0 or above[0] == 0:
            raise CharacteriseError(f"the step shape never crosses {level:.0%}")
        index = above[0]
        crossings.append(index - 1 + (level - shape[index - 1]) / (shape[index] - shape[index - 1]))
    times = (np.array(crossings) - half_sample) * step
    if np.any(np.diff(times) <= 0):
        raise CharacteriseError("the step shape's crossings are out of order")
    smooth = np.convolve(shape, np.ones(5) / 5, mode="same")
    moments = (np.arange(shape.size) - half_sample) * step
    earlier = [moment for moment in head if moment > moments[2] and moment < times[0] - step]
    later = [moment for moment in tail if moment > times[-1] + step and moment < moments[-3]]
    return (np.array(earlier + list(times) + later + [moments[-1]]),
            np.array(list(np.interp(earlier, moments, smooth)) + list(levels) + list(np.interp(later, moments, smooth))
                     + [1.0]))


def front_end_search(settings, folder, vmid, rising, shape, half_sample, clock_rise):
    """Find the pad step time at which the even slicer's decision at the sclk edge flips."""
    label = "rise" if rising else "fall"
    rounds = [0]
    seconds = [0.0]

    def decide(steps):
        rounds[0] += 1
        text = front_end_deck(settings, vmid, steps, rising, shape, half_sample, clock_rise)
        result = simulate_klu(folder, f"front_{label}_{rounds[0]}", text)
        seconds[0] += result.seconds
        vectors = [f"v(qe_{index})" for index in range(len(steps))]
        wave = measure.read_wrdata(result.folder / "out.txt", vectors)
        moment = FRONT_EDGE + FRONT_READ
        decisions = [np.interp(moment, wave["time"], wave[name]) > settings["vdd"] / 2 for name in vectors]
        return [decision == rising for decision in decisions]

    flip = find_flip(decide, FRONT_EDGE - FRONT_EARLY, FRONT_EDGE + FRONT_LATE, FRONT_TOLERANCE,
                     points=FRONT_POINTS, first_points=FRONT_FIRST_POINTS)
    return FRONT_EDGE - flip, seconds[0]


# Preamp and ladder

def null_input(inputs, outputs):
    """Return the input at which the output crosses zero, interpolated between sweep points."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2 or inputs.size != outputs.size or np.any(np.diff(inputs) <= 0):
        raise CharacteriseError("the sweep must hold increasing inputs with one output each")
    sign = np.sign(outputs)
    changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    changes = [index for index in changes if not (outputs[index] == 0 and index > 0 and outputs[index - 1] == 0)]
    if len(changes) != 1:
        raise CharacteriseError(f"the output crosses zero {len(changes)} times in the sweep, expected once")
    index = changes[0]
    low, high = outputs[index], outputs[index + 1]
    if low == high:
        return float(inputs[index])
    return float(inputs[index] + (0 - low) * (inputs[index + 1] - inputs[index]) / (high - low))


def preamp_lines(common, slicers=True, supply_node="rx_vdd"):
    """Return a preamp driven by vdiff through E sources, loaded by its wires and both slicers."""
    return ["v_rx_vdd rx_vdd 0 {vdd}", f"v_common common 0 {common:.6g}",
            "e_p source_p common vdiff 0 0.5", "e_n source_n common vdiff 0 -0.5",
            "r_p source_p inp 25", "r_n source_n inn 25",
            "v_trim6 trim6 0 0", "v_trim5 trim5 0 0", "v_trim4 trim4 0 0", "v_trim3 trim3 0 0",
            "v_trim2 trim2 0 0", "v_trim1 trim1 0 0", "v_trim0 trim0 0 0",
            f"xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn {supply_node} 0 preamp",
            "cinp inp 0 {c_rx_input}", "cinn inn 0 {c_rx_input}",
            "coutp outp 0 {c_preamp_out}", "coutn outn 0 {c_preamp_out}"] + (
            ["v_clock_high clock_high 0 {vdd}",
             f"xeven outp outn clock_high qe qe_b {supply_node} 0 slicer",
             f"xodd outp outn 0 qo qo_b {supply_node} 0 slicer"] if slicers else [])


def trim_alters(code, vdd):
    return [f"alter v_trim{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6, -1, -1)]


def offset_windows(end_offsets, codes=CODES + 1):
    """Return each code's sweep window on the full sweep's grid, around the straight line between the ends.

    The offset departs from that line by about 1 mV at most, so a window of 9 mV each side holds the null."""
    first, last = end_offsets
    windows = []
    for code in range(codes):
        guess = first + (last - first) * code / (codes - 1)
        low = -OFFSET_SWEEP + math.floor((guess - OFFSET_WINDOW + OFFSET_SWEEP) / OFFSET_SWEEP_STEP) * OFFSET_SWEEP_STEP
        low = min(max(low, -OFFSET_SWEEP), OFFSET_SWEEP - 2 * OFFSET_WINDOW)
        windows.append((low, low + 2 * OFFSET_WINDOW))
    return windows


def offset_deck(settings, common, sweeps):
    vdd = settings["vdd"]
    lines = preamble(f"Purlin preamp offset at every trim code at {settings['corner']}", settings)
    # Leave the slicers out, because their gates draw no DC current and their latches slow every point
    lines += ["v_diff vdiff 0 0"] + preamp_lines(common, slicers=False)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for code, (low, high) in sweeps.items():
        lines += trim_alters(code, vdd)
        lines += [f"dc v_diff {low:.6g} {high + OFFSET_SWEEP_STEP / 2:.6g} {OFFSET_SWEEP_STEP:.6g}",
                  "let difference = v(outp) - v(outn)", f"wrdata sweep{code:03d}.txt difference", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def sweep_nulls(settings, folder, common, name, sweeps):
    result = simulate(folder, name, offset_deck(settings, common, sweeps))
    nulls = {}
    for code in sweeps:
        inputs, outputs = read_table(result.folder / f"sweep{code:03d}.txt", 2)
        try:
            nulls[code] = null_input(inputs, outputs)
        except CharacteriseError as error:
            nulls[code] = error
    return nulls, result.seconds


def preamp_offsets(settings, folder, common):
    """Return the input offset at every trim code and the CPU seconds.

    Cold, about a third of the DC sweep points miss convergence and fall back to gmin stepping, so
    each point costs several times more at ff than at ss. Sweep the two end codes over the whole
    range, then every code over a window of seven points around the line between them."""
    full = (-OFFSET_SWEEP, OFFSET_SWEEP)
    ends, seconds = sweep_nulls(settings, folder, common, "preamp_offset_ends", {0: full, CODES: full})
    for code, value in ends.items():
        if isinstance(value, CharacteriseError):
            raise CharacteriseError(f"preamp code {code}: {value}")
    windows = offset_windows((ends[0], ends[CODES]))
    nulls, cost = sweep_nulls(settings, folder, common, "preamp_offset", dict(enumerate(windows)))
    seconds += cost

    # Sweep any code whose null fell outside its window over the whole range
    missed = [code for code, value in nulls.items() if isinstance(value, CharacteriseError)]
    if missed:
        say(f"preamp offset outside its window at codes {missed}; sweeping them over the whole range")
        again, cost = sweep_nulls(settings, folder, common, "preamp_offset_full", {code: full for code in missed})
        seconds += cost
        for code, value in again.items():
            if isinstance(value, CharacteriseError):
                raise CharacteriseError(f"preamp code {code}: {value}")
            nulls[code] = value
    offsets = [nulls[code] for code in range(CODES + 1)]
    offsets = np.array(offsets)
    steps = -np.diff(offsets)
    say(f"preamp offset {offsets[0] * 1e3:+.1f} mV at code 0, {offsets[64] * 1e3:+.2f} mV at 64, "
        f"{offsets[-1] * 1e3:+.1f} mV at 127, steps {steps.min() * 1e3:.2f} to {steps.max() * 1e3:.2f} mV")
    check(offsets[0] * 1e3, 20, 150, "the offset at code 0", " mV")
    check(offsets[-1] * 1e3, -150, -20, "the offset at code 127", " mV")
    check(abs(offsets[64]) * 1e3, 0, 10, "the offset at code 64", " mV")
    return offsets, seconds


def integrated_noise(frequency, density):
    """Return the rms of a noise density in V/sqrt(Hz), integrated over the frequencies given."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise CharacteriseError("the noise spectrum must hold increasing frequencies with one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise CharacteriseError("the noise spectrum holds a negative or non-finite density")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def preamp_small_signal(settings, folder, common):
    """Return the preamp's gain, bandwidth and noise and the ladder's Vref at code 64.

    preamp_noise_uv is the differential output noise over 1 MHz to 20 GHz divided by the low-frequency
    gain, the rms noise a slicer sees, referred to the input. ngspice's own input-referred total divides
    each frequency by the gain there, so it keeps rising above the preamp's bandwidth."""
    vdd = settings["vdd"]
    lines = preamble(f"Purlin preamp gain, bandwidth and noise at {settings['corner']}", settings)
    lines += ["v_diff vdiff 0 dc 0 ac 1"] + preamp_lines(common)
    lines += ["v_rx_vddq rx_vddq 0 {vddq_rx}", "xladder vref vref_hi vref_lo rx_vddq 0 vref_ladder"]
    lines += [".option sparse", ".control", "option numdgt=10"] + trim_alters(TRIM_CODE, vdd)
    lines += ["op", "let vref_value = v(vref)", "let vref_step = v(vref_hi) - v(vref)",
              'echo "vref = $&vref_value"', 'echo "vref_step = $&vref_step"',
              "ac dec 50 1meg 20g", "let response = vm(outp, outn)", "let gain_low = response[0]",
              "let corner_level = gain_low/sqrt(2)", "meas ac f3db when response=corner_level fall=1",
              'echo "gain = $&gain_low"', 'echo "f3db = $&f3db"',
              f"noise v(outp, outn) v_diff dec 20 {NOISE_START:.6g} {NOISE_STOP:.6g}",
              "setplot noise1", "set wr_singlescale", "wrdata noise.txt onoise_spectrum", "setplot noise2",
              'echo "inoise_total = $&inoise_total"', 'echo "onoise_total = $&onoise_total"',
              "quit", ".endc", ".end"]
    result = simulate(folder, "preamp_small_signal", "\n".join(lines) + "\n")
    figures = {name: echoed(result.log, name)
               for name in ("vref", "vref_step", "gain", "f3db", "inoise_total", "onoise_total")}
    gain, bandwidth = figures["gain"], figures["f3db"] / 1e9

    # Refer the output noise to the input through the low-frequency gain
    frequency, density = read_table(result.folder / "noise.txt", 2)
    output = integrated_noise(frequency, density)
    if abs(output / figures["onoise_total"] - 1) > 0.05:
        raise CharacteriseError(f"the integrated output noise {output * 1e6:.0f} uV disagrees with ngspice's "
                                f"{figures['onoise_total'] * 1e6:.0f} uV")
    figures["noise"] = output / gain
    noise = figures["noise"] * 1e6
    say(f"preamp gain {gain:.2f}, bandwidth {bandwidth:.2f} GHz, output noise {output * 1e6:.0f} uV rms, "
        f"{noise:.0f} uV rms at the input (ngspice's input-referred total {figures['inoise_total'] * 1e6:.0f} uV), "
        f"ladder {figures['vref'] * 1e3:.2f} mV with {figures['vref_step'] * 1e3:.3f} mV taps")
    check(gain, 2, 20, "the preamp gain")
    check(bandwidth, 0.3, 10, "the preamp bandwidth", " GHz")
    check(noise, 10, 5000, "the preamp input noise", " uV")
    check(figures["vref"] / settings["vddq_rx"], 0.23, 0.27, "vref against vddq_rx")
    check(figures["vref_step"] * 1e3, 1, 6, "the ladder tap spacing", " mV")
    return figures, result.seconds


# Whole characterisation

def prepare(header, netlist, folder, settings):
    """Check the inputs and write the corner's header with the settings' temperature and supplies into folder.

    Returns the decks' settings, the header's values and the process."""
    netlist, folder = Path(netlist).resolve(), Path(folder).resolve()
    original = check_inputs(header, netlist)
    missing = [name for name in ("corner", "temp", "vdd", "vddq_tx", "vddq_rx") if settings.get(name) is None]
    if missing:
        raise CharacteriseError(f"settings lack {', '.join(missing)}")
    try:
        values = {name: float(settings[name]) for name in ("temp", "vdd", "vddq_tx", "vddq_rx")}
    except (TypeError, ValueError):
        raise CharacteriseError(f"settings hold a value that is not a number: {settings}") from None
    process = settings.get("process") or original.get("process")
    if not process:
        raise CharacteriseError("neither the settings nor the header name the process")

    # Apply the settings' temperature and supplies to a copy of the header in the folder
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(rewrite_header(Path(original["path"]).read_text(), **values))
    found = header_settings(header.read_text())
    deck_settings = dict(settings, header=header, netlist=netlist)
    return deck_settings, found, process


def characterise_deskew(header, netlist, folder, settings, jobs=1):
    """Measure only the loaded deskew line at its table's codes, and return the codes, both delays in s and the process.

    With more than one job every code runs at once, each as long as the plan's bound on its delay
    allows, which costs more CPU than the rising sweep but ends sooner."""
    deck_settings, found, process = prepare(header, netlist, folder, settings)
    say(f"deskew line alone at {settings['corner']} ({process}, {found['temp']:g} C, vdd {found['vdd']:g} V), "
        f"{max(1, int(jobs))} jobs")
    folder = Path(folder).resolve()
    if jobs > 1:
        def one(code):
            return sweep_codes([code], lambda code, bound: deskew_run(deck_settings, folder, code, bound),
                               lambda delays, code: LINE_DELAY_BOUND + code * CODE_DELAY_BOUND)

        with concurrent.futures.ThreadPoolExecutor(max_workers=int(jobs)) as pool:
            parts = list(pool.map(one, DESKEW_CODES))
        lines = {code: part[0][code] for code, part in zip(DESKEW_CODES, parts)}
        seconds = sum(part[1] for part in parts)
    else:
        lines, seconds = deskew_table(deck_settings, folder)
    say(f"deskew line took {seconds:.1f} CPU s")
    return (*deskew_arrays(lines), process)


def deskew_arrays(lines):
    """Return the codes and both slicer clocks' delays of a measured deskew table, refusing implausible steps."""
    codes = sorted(lines)
    sclk = np.array([lines[code][0] for code in codes])
    sclk_b = np.array([lines[code][1] for code in codes])
    check_table(codes, sclk, "deskew sclk")
    check_table(codes, sclk_b, "deskew sclk_b")
    say("deskew " + ", ".join(f"{code}: {lines[code][0] * 1e12:.0f}/{lines[code][1] * 1e12:.0f} ps" for code in codes))
    return codes, sclk, sclk_b


def characterise(header: Path, netlist: Path, folder: Path, settings: dict, jobs: int = 1) -> Path:
    """Measure every parameter of the link model at one corner and write params.txt in folder."""
    deck_settings, found, process = prepare(header, netlist, folder, settings)
    folder = Path(folder).resolve()
    jobs = max(1, int(jobs))
    order = bit_order()
    say(f"corner {settings['corner']} ({process}, {found['temp']:g} C, vdd {found['vdd']:g} V, "
        f"vddq_tx {found['vddq_tx']:g} V, vddq_rx {found['vddq_rx']:g} V), {jobs} jobs, bit order {' '.join(order)}")
    seconds = {}

    # Run the independent parts side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        first = {
            "pulse": pool.submit(pulse_response, deck_settings, folder, order),
            "clock_mean": pool.submit(clock_mean, deck_settings, folder),
        }
        first["deskew"] = pool.submit(deskew_table, deck_settings, folder)
        results = {}
        for name in ("clock_mean", "deskew"):
            results[name], seconds[name] = first[name].result()
        vmid = results["clock_mean"]
        lines = results["deskew"]

        # Run the parts that need vmid or the deskew table while the pulse runs
        second = {
            "replica": pool.submit(replica_table, deck_settings, folder, lines),
            "clock_path": pool.submit(clock_path, deck_settings, folder, vmid),
            "preamp_small_signal": pool.submit(preamp_small_signal, deck_settings, folder, vmid),
            "preamp_offset": pool.submit(preamp_offsets, deck_settings, folder, vmid),
        }
        results["pulse"], seconds["pulse"] = first["pulse"].result()
        fit = results["pulse"]

        # Run the parts that need vmid, the pad edge and the sclk edge
        shape, half_sample = step_shape(fit.pulse, int(round(UI / PULSE_STEP)))
        clock_rise = lines[0][2]
        say(f"front end steps use the pad edge from the pulse fit and a {clock_rise * 1e12:.0f} ps 10-90% sclk rise")
        second["front_rise"] = pool.submit(front_end_search, deck_settings, folder, vmid, True, shape, half_sample,
                                           clock_rise)
        second["front_fall"] = pool.submit(front_end_search, deck_settings, folder, vmid, False, shape,
                                           half_sample, clock_rise)
        for name, future in second.items():
            results[name], seconds[name] = future.result()
        replica = results["replica"]

    # Check the deskew table and the replica
    codes, sclk, sclk_b = deskew_arrays(lines)
    replica_codes = sorted(replica)
    replica_delays = np.array([replica[code] for code in replica_codes])
    check_table(replica_codes, replica_delays, "replica", 4e-12, 90e-12)
    say("replica " + ", ".join(f"{code}: {replica[code] * 1e12:.0f} ps" for code in replica_codes))
    clock = results["clock_path"]
    shift = clock_path_offset(clock["line_code0_ps"], sclk[0] * 1e12)
    say(f"the real fclk reaches sclk {shift:+.0f} ps (modulo a period) from the table's code 0, "
        "so the line and replica tables move by that much")
    sclk, sclk_b = sclk + shift * 1e-12, sclk_b + shift * 1e-12
    replica_delays = replica_delays + shift * 1e-12

    # Check the front end timing from both step directions
    rise, fall = results["front_rise"], results["front_fall"]
    front_end = 0.5 * (rise + fall)
    say(f"front end {rise * 1e12:.1f} ps on a rising step, {fall * 1e12:.1f} ps on a falling one")
    check(front_end * 1e12, 0, 600, "front_end_ps")

    small = results["preamp_small_signal"]
    offsets = results["preamp_offset"]
    params = {
        "corner": settings["corner"], "process": process, "temp_c": found["temp"], "vdd_v": found["vdd"],
        "vddq_tx_v": found["vddq_tx"], "vddq_rx_v": found["vddq_rx"], "ui_ps": UI * 1e12,
        "pulse_start_ps": fit.start * 1e12, "pulse_step_ps": fit.step * 1e12, "pulse_low_mv": fit.low * 1e3,
        "pulse_mv": list(fit.pulse * 1e3), "vmid_mv": vmid * 1e3,
        "clock_pad_ps": clock["clock_pad_ps"], "clock_duty": clock["clock_duty"],
        "clock_rx_ps": clock["clock_rx_ps"], "deskew_codes": [float(code) for code in codes],
        "deskew_sclk_ps": list(sclk * 1e12), "deskew_sclk_b_ps": list(sclk_b * 1e12),
        "replica_codes": [float(code) for code in replica_codes], "replica_ps": list(replica_delays * 1e12),
        "front_end_ps": front_end * 1e12, "div4_ps": clock["div4_ps"], "preamp_gain": small["gain"],
        "preamp_bandwidth_ghz": small["f3db"] / 1e9, "preamp_offset_mv": list(offsets * 1e3),
        "preamp_noise_uv": small["noise"] * 1e6, "vref_mv": small["vref"] * 1e3,
        "vref_step_mv": small["vref_step"] * 1e3,
    }
    parts = {}
    for name, value in seconds.items():
        part = re.sub(r"\d+$", "", name)
        parts[part] = parts.get(part, 0.0) + value
    total = sum(seconds.values())
    say("CPU seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in parts.items()) + f", total {total:.1f}")
    comments = [f"Purlin link model parameters at {settings['corner']}, from benches/characterise.py",
                f"pulse fit rms residual {fit.residual * 1e3:.2f} mV, ngspice CPU {total:.0f} s",
                "preamp_noise_uv is the output noise over 1 MHz to 20 GHz divided by the low-frequency gain"]
    path = write_params(folder / "params.txt", params, comments)
    read_params(path)
    say(f"wrote {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description="Characterise the link model's parameters at one corner.")
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--corner", help="corner name, by default the header's title or $SIGNOFF_CORNER")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddq-tx", type=float)
    parser.add_argument("--vddq-rx", type=float)
    args = parser.parse_args()
    try:
        if args.jobs < 1:
            raise CharacteriseError(f"--jobs must be at least 1, got {args.jobs}")
        found = check_inputs(args.header, args.netlist)
        overrides = {"temp": args.temp, "vdd": args.vdd, "vddq_tx": args.vddq_tx, "vddq_rx": args.vddq_rx}
        corner = args.corner or found.get("corner") or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise CharacteriseError("no corner name: give --corner")
        settings = {"corner": corner}
        for name, value in overrides.items():
            settings[name] = found[name] if value is None else value
        if "process" not in found and os.environ.get("SIGNOFF_PROCESS"):
            settings["process"] = os.environ["SIGNOFF_PROCESS"]
        characterise(args.header, args.netlist, args.folder, settings, args.jobs)
    except (CharacteriseError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
