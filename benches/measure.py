"""Lane measurements"""

import math
import operator
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

PRBS7_PERIOD = 127
PRBS7_ORDER = 7
MINIMUM_EYE_BITS = 16


class MeasureError(Exception):
    """A measurement got input it cannot measure."""


@dataclass
class BitCompare:
    errors: int
    compared: int
    latency: Optional[int]
    lock_index: Optional[int]
    checker_errors: int
    reason: str = ""

    @property
    def passed(self):
        return self.compared > 0 and self.errors == 0


@dataclass
class Eye:
    height: float
    width_ui: float
    centre: float
    threshold: float
    at_range_end: bool = False
    open_from: float = math.nan
    open_to: float = math.nan

    @property
    def middle(self):
        """Return the delay halfway across the open stretch, the timing centre of the eye."""
        return 0.5 * (self.open_from + self.open_to)


class Energy(NamedTuple):
    total: float
    rails: dict


# Input checks

def _integer(value, label, minimum):
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasureError(f"{label} must be an integer, got {value!r}") from None
    if number < minimum:
        raise MeasureError(f"{label} must be at least {minimum}, got {number}")
    return number


def _number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{label} must be finite, got {number}")
    return number


def _array(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} is not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        first = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{label} holds a non-finite value at index {first}")
    return array


def _time_base(time):
    time = _array(time, "time")
    if time.size < 2:
        raise MeasureError(f"time needs at least 2 samples, got {time.size}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        first = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"time is not strictly increasing at index {first + 1} "
                           f"({time[first]:.6g} then {time[first + 1]:.6g})")
    return time


def _signal(values, time, label):
    values = _array(values, label)
    if values.size != time.size:
        raise MeasureError(f"{label} has {values.size} samples but time has {time.size}")
    return values


def _bits(values, label, dimensions=1):
    array = np.asarray(values)
    if array.ndim != dimensions:
        raise MeasureError(f"{label} must be {dimensions}-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{label} is empty")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number) or not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{label} must hold only 0 and 1")
    return array.astype(np.int8)


# Simulator output

def read_wrdata(path, names):
    """Read vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such wrdata file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    # Split lines, keeping line numbers for the messages
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    header = lines[0][1]
    rows = lines[1:]

    # Check the header
    lowered = [name.lower() for name in header]
    if lowered[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time; "
                           "write a transient result with wr_vecnames set")
    if lowered.count("time") > 1:
        raise MeasureError(f"{path}: several time columns; set wr_singlescale before wrdata")

    # Match names as written, then ignoring case, since ngspice keeps the case used on the wrdata line
    columns = {}
    for name in names:
        if name in header:
            columns[name] = header.index(name)
        elif lowered.count(name.lower()) == 1:
            columns[name] = lowered.index(name.lower())
        else:
            raise MeasureError(f"{path}: no vector {name!r}; the file holds {', '.join(header[1:])}")

    # Check the rows
    if len(rows) < 2:
        raise MeasureError(f"{path}: needs at least 2 data rows, got {len(rows)}")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: {field!r} is not a number") from None
        raise MeasureError(f"{path}: data rows cannot be read as numbers") from None
    bad = ~np.isfinite(data)
    if np.any(bad):
        row, column = (int(index) for index in np.argwhere(bad)[0])
        raise MeasureError(f"{path} line {rows[row][0]}: {header[column]} is {rows[row][1][column]}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"{path} line {rows[row][0]}: time {data[row, 0]:.10g} does not increase "
                           f"from {data[row - 1, 0]:.10g}")

    result = {"time": data[:, 0].copy()}
    for name, column in columns.items():
        result[name] = data[:, column].copy()
    return result


# Pattern

def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) as 0 and 1."""
    count = _integer(count, "count", 0)
    seed = _integer(seed, "seed", 0)
    if seed == 0:
        raise MeasureError("PRBS7 seed must not be zero, since an all-zero register never leaves zero")
    if seed > 0x7F:
        raise MeasureError(f"PRBS7 seed must fit in 7 bits, got {seed:#x}")

    # Run one period, bit 6 of the register being the oldest bit
    period = np.empty(PRBS7_PERIOD, dtype=np.int8)
    state = seed
    for index in range(PRBS7_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[index] = bit
    return np.resize(period, count)


# Edges and sampling

def crossings(time, voltage, threshold, edge="rise"):
    """Return the interpolated times at which voltage crosses threshold in the given direction."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time = _time_base(time)
    voltage = _signal(voltage, time, "voltage")
    threshold = _number(threshold, "threshold")

    above = voltage > threshold
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = voltage[index], voltage[index + 1]
    return time[index] + (threshold - before) * (time[index + 1] - time[index]) / (after - before)


def sample_words(time, clock, outputs, threshold, delay):
    """Sample each output at every rising clock edge plus delay, one row of bits per edge."""
    time = _time_base(time)
    clock = _signal(clock, time, "clock")
    outputs = [_signal(output, time, f"output {index}") for index, output in enumerate(outputs)]
    if not outputs:
        raise MeasureError("no outputs to sample")
    threshold = _number(threshold, "threshold")
    delay = _number(delay, "delay")

    edges = crossings(time, clock, threshold, "rise")
    if edges.size == 0:
        raise MeasureError(f"the clock never rises through {threshold:.6g} V")
    moments = edges + delay
    moments = moments[(moments >= time[0]) & (moments <= time[-1])]
    if moments.size == 0:
        raise MeasureError(f"every clock edge plus {delay:.6g} s falls outside the data")
    return np.column_stack([np.interp(moments, time, output) > threshold for output in outputs]).astype(np.int8)


def interleave(even_words, odd_words, even_first=True):
    """Merge the two deserialisers' words into one bit stream, q0 first in each word."""
    even = _bits(even_words, "even_words", dimensions=2)
    odd = _bits(odd_words, "odd_words", dimensions=2)
    if even.shape != odd.shape:
        raise MeasureError(f"even words have shape {even.shape} but odd words have {odd.shape}")
    pair = (even, odd) if even_first else (odd, even)
    return np.stack(pair, axis=2).reshape(-1)


# Bit compare

def _failed(received, reason, lock_index=None):
    return BitCompare(errors=int(received.size), compared=0, latency=None, lock_index=lock_index,
                      checker_errors=0, reason=reason)


def compare_bits(received, sent, lock_bits=16, max_latency=None):
    """Lock a self-synchronising PRBS7 checker on received, align it to sent and count errors."""
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    lock_bits = _integer(lock_bits, "lock_bits", 1)
    if max_latency is not None:
        max_latency = _integer(max_latency, "max_latency", 0)

    if received.size < PRBS7_ORDER + lock_bits:
        return _failed(received, f"only {received.size} bits received, the checker needs "
                                 f"{PRBS7_ORDER + lock_bits} to lock")

    # Predict each bit from the seven before it
    predicted = received[:-7] ^ received[1:-6]
    correct = predicted == received[7:]
    ones = np.concatenate(([0], np.cumsum(received)))
    register_ones = ones[7:-1] - ones[:-8]

    # Count consecutive correct predictions, never from an all-zero register
    run = 0
    lock_index = None
    for offset in range(correct.size):
        run = run + 1 if correct[offset] and register_ones[offset] > 0 else 0
        if run == lock_bits:
            lock_index = offset + PRBS7_ORDER
            break
    if lock_index is None:
        return _failed(received, f"the checker never saw {lock_bits} correct predictions in a row")

    # Align the lock window to sent. Filler ahead of the first sent bit can fit the recurrence by chance, so
    # only the part that overlaps sent must match. PRBS7 repeats every 127 bits, so the smallest latency is taken.
    window_start = lock_index - lock_bits - PRBS7_ORDER + 1
    limit = lock_index - PRBS7_ORDER + 1
    if max_latency is not None:
        limit = min(limit, max_latency)
    latency = None
    for shift in range(limit + 1):
        first = max(window_start, shift)
        last = min(lock_index, shift + sent.size - 1)
        if last - first + 1 < PRBS7_ORDER:
            continue
        if np.array_equal(received[first:last + 1], sent[first - shift:last - shift + 1]):
            latency = shift
            break
    if latency is None:
        bound = "" if max_latency is None else f" within {max_latency} bits"
        return _failed(received, f"the locked window matches no stretch of the sent bits{bound}", lock_index)

    # Compare every later bit that has a sent bit
    stop = min(received.size, sent.size + latency)
    later = np.arange(lock_index + 1, stop)
    if later.size == 0:
        return _failed(received, f"no sent bit is left to compare after the lock at bit {lock_index}", lock_index)
    errors = int(np.count_nonzero(received[later] != sent[later - latency]))
    checker_errors = int(np.count_nonzero(~correct[later - PRBS7_ORDER]))
    return BitCompare(errors=errors, compared=int(later.size), latency=latency, lock_index=lock_index,
                      checker_errors=checker_errors)


# Eye

def _edge(taus, opening, inside, outside):
    """Return the tau where opening falls to zero between an open and a closed grid point."""
    if np.isnan(opening[outside]):
        return taus[inside], True
    fraction = opening[inside] / (opening[inside] - opening[outside])
    return taus[inside] + fraction * (taus[outside] - taus[inside]), False


def _stretch(mask, index):
    low = index
    while low > 0 and mask[low - 1]:
        low -= 1
    high = index
    while high < mask.size - 1 and mask[high + 1]:
        high += 1
    return low, high


def _levels(time, voltage, positions, is_one, taus):
    """Return the lowest one, the highest zero and the bit count inside the data at each tau."""
    moments = taus[:, None] + positions[None, :]
    inside = (moments >= time[0]) & (moments <= time[-1])
    values = np.interp(moments, time, voltage)
    lowest_one = np.where(inside & is_one, values, np.inf).min(axis=1)
    highest_zero = np.where(inside & ~is_one, values, -np.inf).max(axis=1)
    return lowest_one, highest_zero, inside.sum(axis=1)


def eye_opening(time, voltage, bits, ui, delay_min, delay_max, step=1e-12):
    """Measure the inner eye of a waveform carrying bits, bit k at k*ui plus an unknown delay."""
    time = _time_base(time)
    voltage = _signal(voltage, time, "voltage")
    bits = _bits(bits, "bits")
    ui = _number(ui, "ui")
    delay_min = _number(delay_min, "delay_min")
    delay_max = _number(delay_max, "delay_max")
    step = _number(step, "step")
    if ui <= 0 or step <= 0:
        raise MeasureError(f"ui and step must be positive, got {ui:.6g} and {step:.6g}")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("bits must hold both ones and zeros")
    if delay_max < delay_min:
        raise MeasureError(f"the delay grid from {delay_min:.6g} to {delay_max:.6g} s is empty")

    # Build the grid, keeping only bits that reach the data somewhere on it
    count = int(math.floor((delay_max - delay_min) / step + 1e-9)) + 1
    taus = delay_min + step * np.arange(count)
    positions = np.arange(bits.size) * ui
    reach = (positions + taus[-1] >= time[0]) & (positions + taus[0] <= time[-1])
    positions, is_one = positions[reach], bits[reach] == 1

    # Keep the taus where 16 or more bits of both values fall inside the data
    lowest_one, highest_zero, inside = _levels(time, voltage, positions, is_one, taus)
    valid = (inside >= MINIMUM_EYE_BITS) & np.isfinite(lowest_one) & np.isfinite(highest_zero)
    if not np.any(valid):
        raise MeasureError(f"fewer than {MINIMUM_EYE_BITS} bits of both values fall inside the waveform "
                           f"at every delay from {delay_min:.6g} to {delay_max:.6g} s")
    opening = np.where(valid, lowest_one - highest_zero, np.nan)
    best = int(np.nanargmax(opening))
    height = float(opening[best])

    # Centre on the middle of the flat top, because an ideal waveform has no single best tau
    tolerance = max(1e-3 * abs(height), 1e-9)
    low, high = _stretch(opening >= height - tolerance, best)
    centre = float(0.5 * (taus[low] + taus[high]))
    top, bottom, _ = _levels(time, voltage, positions, is_one, np.array([centre]))
    threshold = float(0.5 * (top[0] + bottom[0]))

    # Measure the open stretch around the best tau, interpolating its ends
    width = 0.0
    at_range_end = False
    left = right = math.nan
    if height > 0:
        low, high = _stretch(opening > 0, best)
        if low > 0:
            left, clipped_left = _edge(taus, opening, low, low - 1)
        else:
            left, clipped_left = taus[0], True
        if high < count - 1:
            right, clipped_right = _edge(taus, opening, high, high + 1)
        else:
            right, clipped_right = taus[-1], True
        width = float(right - left) / ui
        at_range_end = clipped_left or clipped_right
    return Eye(height=height, width_ui=width, centre=centre, threshold=threshold, at_range_end=at_range_end,
               open_from=float(left), open_to=float(right))


def locate_eye(time, voltage, bits, ui, delay_max, coarse_step=10e-12):
    """Find the eye over delays from 0 to delay_max on a coarse grid, then measure it at 1 ps within a UI."""
    coarse = eye_opening(time, voltage, bits, ui, 0.0, delay_max, step=coarse_step)
    return eye_opening(time, voltage, bits, ui, coarse.centre - ui, coarse.centre + ui)


# Energy

def energy_pj_per_bit(time, rails, start, stop, bits):
    """Return the energy per bit in pJ drawn from the rails over [start, stop], and its split by rail."""
    time = _time_base(time)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    bits = _integer(bits, "bits", 1)
    if start >= stop:
        raise MeasureError(f"start {start:.6g} s must come before stop {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    if not isinstance(rails, dict) or not rails:
        raise MeasureError("rails must be a dict of one or more (voltage, current) pairs")

    # Take the window's samples and its interpolated ends
    inner = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inner], [stop]))

    split = {}
    for name, pair in rails.items():
        try:
            voltage, current = pair
        except (TypeError, ValueError):
            raise MeasureError(f"rail {name} must be a (voltage, current) pair") from None
        voltage = _signal(voltage, time, f"rail {name} voltage")
        current = _signal(current, time, f"rail {name} current")

        # Integrate the power the source delivers, which ngspice reports as negative
        power = voltage * current
        samples = np.concatenate(([np.interp(start, time, power)], power[inner], [np.interp(stop, time, power)]))
        delivered = -float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(moments)))
        split[name] = delivered / bits * 1e12
    return Energy(total=float(sum(split.values())), rails=split)
