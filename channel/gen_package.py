#!/usr/bin/env python3
"""Package channel generator"""

import argparse
import difflib
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "package.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

PORT_IMPEDANCE = 50.0
LOSS_FREQUENCY = 1e9
SPICEINIT = "set num_threads=1\n"


@dataclass(frozen=True)
class Package:
    length_mm: float = 12.0
    impedance: float = 50.0
    loss_db: float = 4.0
    delay_ps_per_mm: float = 6.7
    via_impedance: float = 40.0
    via_length_mm: float = 0.6
    sections: int = 6
    skin_corner_hz: float = 100e6
    loss_tangent: float = 0.02
    dielectric_band_hz: tuple = (10e6, 100e9)

    @property
    def length(self):
        return self.length_mm * 1e-3

    @property
    def inductance(self):
        return self.impedance * self.delay_ps_per_mm * 1e-9

    @property
    def capacitance(self):
        return self.delay_ps_per_mm * 1e-9 / self.impedance

    @property
    def delay(self):
        return self.delay_ps_per_mm * 1e-12 * self.length_mm

    @property
    def via_delay(self):
        return self.delay_ps_per_mm * 1e-12 * self.via_length_mm

    @property
    def via_inductance(self):
        return self.via_impedance * self.via_delay

    @property
    def via_capacitance(self):
        """Capacitance at each end of the lumped via, half of the via's total."""
        return self.via_delay / self.via_impedance / 2


@dataclass
class Model:
    package: Package
    resistance: float
    line_resistance: float
    skin_series_inductance: float = 0.0
    skin_branches: list = field(default_factory=list)
    dielectric_branches: list = field(default_factory=list)

    @property
    def total_delay(self):
        return self.package.delay + self.package.via_delay


# Per-unit-length line equations


def skin_impedance(package, resistance, frequency):
    """Internal impedance per metre, DC resistance rising as the root of frequency above the skin corner."""
    return resistance * np.sqrt(1 + 1j * frequency / package.skin_corner_hz)


def dielectric_spread(package):
    """Capacitance spread per metre of the wideband Debye dielectric that gives the loss tangent at 1 GHz."""
    low, high = (2 * np.pi * f for f in package.dielectric_band_hz)
    span = np.log(high / low)
    shape = np.log((high + 2j * np.pi * LOSS_FREQUENCY) / (low + 2j * np.pi * LOSS_FREQUENCY)) / span
    return package.loss_tangent * package.capacitance / (-shape.imag - package.loss_tangent * shape.real)


def dielectric_admittance(package, frequency):
    """Shunt admittance per metre beyond the lossless capacitance, conductance rising with frequency."""
    low, high = (2 * np.pi * f for f in package.dielectric_band_hz)
    omega = 2 * np.pi * frequency
    shape = np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)
    return 1j * omega * dielectric_spread(package) * shape


def line_abcd(series, shunt, length):
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    cosh, sinh = np.cosh(gamma * length), np.sinh(gamma * length)
    return np.moveaxis(np.array([[cosh, impedance * sinh], [sinh / impedance, cosh]]), -1, 0)


def lossless_abcd(impedance, delay, frequency):
    phase = 2 * np.pi * frequency * delay
    cos, sin = np.cos(phase), np.sin(phase)
    return np.moveaxis(np.array([[cos + 0j, 1j * impedance * sin], [1j * sin / impedance, cos + 0j]]), -1, 0)


def continuous_abcd(package, resistance, frequency):
    """ABCD of the continuous trace followed by the via."""
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    omega = 2 * np.pi * frequency
    series = skin_impedance(package, resistance, frequency) + 1j * omega * package.inductance
    shunt = 1j * omega * package.capacitance + dielectric_admittance(package, frequency)
    trace = line_abcd(series, shunt, package.length)
    via = lossless_abcd(package.via_impedance, package.via_delay, frequency)
    return trace @ via


def s_parameters(abcd):
    return skrf.network.a2s(abcd, PORT_IMPEDANCE)


def insertion_loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def continuous_s21(model, frequency):
    return s_parameters(continuous_abcd(model.package, model.line_resistance, frequency))[:, 1, 0]


def continuous_network(model, frequency):
    abcd = continuous_abcd(model.package, model.line_resistance, frequency)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s_parameters(abcd),
                        z0=PORT_IMPEDANCE, name="package")


# Model fitting


def solve_resistance(loss, target):
    """Bisect the DC resistance per metre at which loss(resistance) reaches the target in dB."""
    low, high = 0.0, 1e5
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if loss(middle) < target else (low, middle)
    return 0.5 * (low + high)


def line_loss(package, resistance):
    return insertion_loss_db(s_parameters(continuous_abcd(package, resistance, [LOSS_FREQUENCY]))[0, 1, 0])


def ladder_loss(model):
    return insertion_loss_db(s_parameters(ladder_abcd(model, [LOSS_FREQUENCY]))[0, 1, 0])


def fit_frequencies():
    return np.logspace(6, np.log10(50e9), 400)


def fit_skin(package, resistance):
    """Fit parallel R-L branches in series, and a small inductor, to the skin impedance above its DC value."""
    frequency = fit_frequencies()
    s = 2j * np.pi * frequency
    target = skin_impedance(package, resistance, frequency)
    corners = 2 * np.pi * package.skin_corner_hz * 10 ** (np.arange(7) / 2)
    columns = np.array([s / (s + corner) for corner in corners] + [s * 1e-9]).T
    weight = 1 / np.abs(target)
    residue = (target - resistance) * weight
    weighted = columns * weight[:, None]
    solution, _ = nnls(np.vstack([weighted.real, weighted.imag]), np.concatenate([residue.real, residue.imag]))
    branches = [(r, r / corner) for r, corner in zip(solution[:-1], corners) if r > 0]
    return solution[-1] * 1e-9, branches


def fit_dielectric(package):
    """Split the wideband Debye dielectric into series R-C branches, two per decade."""
    low, high = package.dielectric_band_hz
    decades = np.log10(high / low)
    count = int(round(2 * decades))
    step = decades / count
    corners = 2 * np.pi * low * 10 ** ((np.arange(count) + 0.5) * step)
    frequency = fit_frequencies()
    s = 2j * np.pi * frequency
    target = dielectric_admittance(package, frequency)
    columns = np.array([s / (1 + s / corner) for corner in corners]).T
    weight = 1 / np.abs(target)
    weighted = columns * weight[:, None]
    scaled = target * weight
    solution, _ = nnls(np.vstack([weighted.real, weighted.imag]), np.concatenate([scaled.real, scaled.imag]))
    return [(1 / (corner * c), c) for c, corner in zip(solution, corners) if c > 0]


def build_model(package=Package()):
    """Solve the continuous line for the loss, then solve the netlist's own ladder for the same loss."""
    line_resistance = solve_resistance(lambda resistance: line_loss(package, resistance), package.loss_db)
    dielectric = fit_dielectric(package)

    def ladder_model(resistance):
        inductance, skin = fit_skin(package, resistance)
        return Model(package, resistance, line_resistance, inductance, skin, dielectric)

    resistance = solve_resistance(lambda resistance: ladder_loss(ladder_model(resistance)), package.loss_db)
    return ladder_model(resistance)


def section_values(model):
    """Element values of one section, scaled from per metre to the section length."""
    length = model.package.length / model.package.sections
    return {
        "resistance": model.resistance * length,
        "inductance": model.skin_series_inductance * length,
        "skin": [(r * length, l * length) for r, l in model.skin_branches],
        "dielectric": [(r / length, c * length) for r, c in model.dielectric_branches],
        "delay": model.package.delay / model.package.sections,
    }


def section_immittances(model, frequency):
    """Series impedance and shunt admittance of one section's loss ladder, T line left out."""
    s = 2j * np.pi * frequency
    values = section_values(model)
    series = values["resistance"] + s * values["inductance"]
    for r, l in values["skin"]:
        series = series + r * s * l / (r + s * l)
    shunt = sum(s * c / (1 + s * r * c) for r, c in values["dielectric"])
    return series, shunt


def series_abcd(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.moveaxis(np.array([[one, impedance], [zero, one]]), -1, 0)


def shunt_abcd(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.moveaxis(np.array([[one, zero], [admittance, one]]), -1, 0)


def via_abcd(package, frequency):
    """ABCD of the lumped via, its inductance between two equal capacitors."""
    s = 2j * np.pi * frequency
    end = shunt_abcd(s * package.via_capacitance)
    return end @ series_abcd(s * package.via_inductance) @ end


def ladder_abcd(model, frequency):
    """ABCD of exactly the netlist's elements, for the resistance solve and the accuracy report."""
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    series, shunt = section_immittances(model, frequency)
    delay = model.package.delay / model.package.sections
    section = series_abcd(series) @ shunt_abcd(shunt) @ lossless_abcd(model.package.impedance, delay, frequency)
    result = np.linalg.matrix_power(section, model.package.sections)
    return result @ via_abcd(model.package, frequency)


# Netlist


def number(value):
    return f"{value:.6g}"


def netlist_text(model):
    package = model.package
    values = section_values(model)
    section_mm = package.length_mm / package.sections
    rows = [
        ("length", f"{package.length_mm:g} mm"),
        ("impedance", f"{package.impedance:g} ohm"),
        ("loss at 1 GHz", f"{package.loss_db:.2f} dB between 50 ohm ports, via included"),
        ("via", f"{package.via_impedance:g} ohm, {package.via_length_mm:g} mm, lumped as "
                f"{package.via_inductance * 1e12:.1f} pH with {package.via_capacitance * 1e15:.2f} fF at each end"),
        ("delay", f"{package.delay * 1e12:.2f} ps trace and {package.via_delay * 1e12:.2f} ps via "
                  f"({package.delay_ps_per_mm:g} ps/mm)"),
        ("sections", f"{package.sections} of {section_mm:g} mm, each with a T line of {values['delay'] * 1e12:.2f} ps"),
        ("DC resistance", f"{model.resistance * package.length:.3f} ohm, solved for the loss on this netlist"),
        ("skin corner", f"{package.skin_corner_hz / 1e6:g} MHz"),
        ("loss tangent", f"{package.loss_tangent:g} at 1 GHz, wideband Debye from "
                         f"{package.dielectric_band_hz[0] / 1e6:g} MHz to {package.dielectric_band_hz[1] / 1e9:g} GHz"),
    ]
    lines = [
        "* Package channel",
        "* Generated by channel/gen_package.py. Do not edit by hand, rerun the generator instead.",
        "*",
    ]
    lines += [f"* {name:<15} {value}" for name, value in rows]
    lines += [
        "*",
        "* Each section holds the loss of its length with the bulk delay taken out, and a lossless",
        "* T line carries that delay. The via at the far end is lumped, and no T line is shorter",
        "* than 13 ps, because ngspice caps its time step at the shortest T line delay. Pad and",
        "* ESD capacitance are left out, because they sit in the pad blocks.",
        "",
        ".subckt package_section in out vss",
        f"rdc in s0 {number(values['resistance'])} $ DC resistance of the section",
        f"lskin s0 s1 {number(values['inductance'])} $ internal inductance above the last skin corner",
    ]
    for index, (r, l) in enumerate(values["skin"], start=1):
        lines.append(f"rskin{index} s{index} s{index + 1} {number(r)} $ skin branch, corner "
                     f"{r / l / 2 / np.pi / 1e9:.3g} GHz")
        lines.append(f"lskin{index} s{index} s{index + 1} {number(l)}")
    middle = f"s{len(values['skin']) + 1}"
    for index, (r, c) in enumerate(values["dielectric"], start=1):
        lines.append(f"rdiel{index} {middle} d{index} {number(r)} $ dielectric branch, corner "
                     f"{1 / (r * c) / 2 / np.pi / 1e9:.3g} GHz")
        lines.append(f"cdiel{index} d{index} vss {number(c)}")
    lines += [
        f"tdelay {middle} vss out vss z0={number(package.impedance)} td={number(values['delay'])} rel=10",
        ".ends package_section",
        "",
        ".subckt package near far vss",
    ]
    nodes = ["near"] + [f"n{index}" for index in range(1, package.sections + 1)]
    for index in range(package.sections):
        lines.append(f"xsection{index + 1} {nodes[index]} {nodes[index + 1]} vss package_section")
    lines += [
        f"cvia_near {nodes[-1]} vss {number(package.via_capacitance)} $ via, lumped",
        f"lvia {nodes[-1]} far {number(package.via_inductance)}",
        f"cvia_far far vss {number(package.via_capacitance)}",
        ".ends package",
    ]
    return "\n".join(lines) + "\n"


# Simulation


def check_netlist(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no channel netlist at {netlist}")
    text = netlist.read_text(errors="replace")
    if ".subckt package near far vss" not in text or ".ends package\n" not in text:
        raise ValueError(f"{netlist} holds no complete package subcircuit")
    return netlist.resolve()


def run_ngspice(netlist, source, analysis, vectors, load_capacitance=0.0, options=()):
    """Run one bench around the netlist in a temporary folder and return its vectors, CPU time and log."""
    netlist = check_netlist(netlist)
    with tempfile.TemporaryDirectory(prefix="package_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = [
            "package channel bench",
            f".include {netlist}",
            source,
            f"rsource in near {PORT_IMPEDANCE:g}",
            "xpackage near far 0 package",
            f"rload far 0 {PORT_IMPEDANCE:g}",
            *([f"cload far 0 {load_capacitance:g}"] if load_capacitance else []),
            *options,
            ".control",
            "set num_threads=1",
            *analysis,
            f"wrdata result.txt {' '.join(vectors)}",
            ".endc",
            ".end",
        ]
        (folder / "bench.cir").write_text("\n".join(deck) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = result.stdout + result.stderr
        # Treat warnings as failures, because ngspice drops a malformed element line with only a warning
        markers = ("error", "warning", "unknown", "aborted", "ignored")
        bad = [line for line in log.splitlines() if any(marker in line.lower() for marker in markers)]
        output = folder / "result.txt"
        if result.returncode != 0 or bad or not output.is_file():
            raise RuntimeError(f"ngspice failed on {netlist}: " + "; ".join(bad[:3] or log.splitlines()[-3:]))
        data = np.loadtxt(output, ndmin=2)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"ngspice gave no finite result for {netlist}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return data, seconds, log


def ac_response(netlist, start=10e6, stop=10e9, per_decade=50):
    """Near and far voltages for a 1 V source behind 50 ohm, as S11 and S21."""
    # Keep whole decades between start and stop, because ngspice stretches the steps to land on stop
    # and 1 GHz would otherwise fall between points.
    data, _, _ = run_ngspice(netlist, "vsource in 0 dc 0 ac 1",
                             [f"ac dec {per_decade} {start:g} {stop:g}"], ["v(near)", "v(far)"])
    frequency = data[:, 0]
    near = data[:, 1] + 1j * data[:, 2]
    far = data[:, 4] + 1j * data[:, 5]
    return frequency, 2 * near - 1, 2 * far


PULSE = {"start": 100e-12, "edge": 20e-12, "width": 500e-12, "amplitude": 1.0}

# Lane transient settings
LANE_STEP = 10e-12
LANE_OPTIONS = (".option method=gear",)


def pulse_wave(time):
    """Source voltage of the test pulse, its width taken at half height."""
    start, edge, width = PULSE["start"], PULSE["edge"], PULSE["width"]
    points = [start, start + edge, start + width, start + width + edge]
    return PULSE["amplitude"] * np.interp(time, points, [0, 1, 1, 0], left=0, right=0)


def pulse_source(edge=PULSE["edge"]):
    start, width = PULSE["start"], PULSE["width"]
    return f"vsource in 0 pulse(0 {PULSE['amplitude']:g} {start:g} {edge:g} {edge:g} {width - edge:g} 1)"


def netlist_pulse(netlist, stop=3e-9, step=1e-12, edge=PULSE["edge"], load_capacitance=0.0, largest_step=None,
                  options=()):
    """Far-end pulse on a uniform grid of the given step, the simulator's step held to largest_step."""
    analysis = [f"tran {step:g} {stop:g} 0 {largest_step or step:g}", "linearize v(far)"]
    data, _, _ = run_ngspice(netlist, pulse_source(edge), analysis, ["v(far)"], load_capacitance, options)
    return data[:, 0], data[:, 1]


def reference_pulse(model, step=1e-12, points=2 ** 14):
    """Far-end pulse from the continuous-line S21 with the T line delay taken out."""
    time = np.arange(points) * step
    frequency = np.fft.rfftfreq(points, step)
    spectrum = np.fft.rfft(pulse_wave(time))
    s21 = continuous_s21(model, frequency) * np.exp(2j * np.pi * frequency * model.total_delay)
    return time, np.fft.irfft(s21 * spectrum / 2, points)


def compare_pulse(netlist, model, window=2e-9):
    """Pulse error of the netlist against the continuous line, as fractions of the reference peak."""
    time, reference = reference_pulse(model)
    spice_time, spice = netlist_pulse(netlist, stop=window + model.total_delay + 0.1e-9)
    keep = time <= window
    aligned = np.interp(time[keep] + model.total_delay, spice_time, spice)
    peak = reference[keep].max()
    return {
        "peak": peak,
        "spice_peak": aligned.max(),
        "peak_error": abs(aligned.max() - peak) / peak,
        "rms_error": np.sqrt(np.mean((aligned - reference[keep]) ** 2)) / peak,
        "time": time[keep],
        "reference": reference[keep],
        "spice": aligned,
    }


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs_source(stop, unit=500e-12, edge=20e-12):
    bits = prbs7(int(stop / unit) + 1)
    points, level = ["0 0"], 0
    for index, bit in enumerate(bits):
        if bit != level:
            points.append(f"{index * unit:g} {level}")
            points.append(f"{index * unit + edge:g} {bit}")
            level = bit
    return "vsource in 0 pwl(" + " ".join(points) + ")"


def transient_cost(netlist, stop=100e-9, step=1e-12, unit=500e-12, edge=20e-12):
    """CPU seconds of a 2 Gb/s PRBS7 transient through the netlist."""
    _, seconds, _ = run_ngspice(netlist, prbs_source(stop, unit, edge), [f"tran {step:g} {stop:g} 0 {step:g}"],
                                ["v(far)"])
    return seconds


def time_points(log):
    """Accepted and rejected transient time points from the rusage report in an ngspice log."""
    counts = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("Accepted timepoints", "Rejected timepoints"):
            counts[name.split()[0].lower()] = int(value)
    return counts["accepted"], counts["rejected"]


def transient_points(netlist, source, stop=20e-9, step=LANE_STEP):
    """Time points of a transient run as the lane runs it, ngspice's largest step left at the given step."""
    _, _, log = run_ngspice(netlist, source, [f"tran {step:g} {stop:g}", "rusage all"], ["v(far)"],
                            options=LANE_OPTIONS)
    return time_points(log)


def compare_netlists(reference, netlist, edge=40e-12, window=2e-9, stop=20e-9):
    """Print how far the netlist's far-end pulse and time points move from a reference netlist."""
    for path in (reference, netlist):
        frequency, _, s21 = ac_response(path)
        at_1ghz = np.argmin(np.abs(frequency - LOSS_FREQUENCY))
        print(f"gen_package: {path}: {insertion_loss_db(s21[at_1ghz]):.3f} dB at 1 GHz", flush=True)

    # Compare each far-end pulse with the reference's at 1 ps steps
    for capacitance in (0.0, 0.1e-12):
        load = f"load 50 ohm and {capacitance * 1e12:g} pF"
        time, exact = netlist_pulse(reference, window + 1e-9, 1e-12, edge, capacitance, 1e-12, LANE_OPTIONS)
        keep = (time >= PULSE["start"]) & (time <= PULSE["start"] + window)
        print(f"gen_package: {load}, {reference} at steps up to 1 ps: peak {exact[keep].max() * 1e3:.2f} mV",
              flush=True)
        for path, largest_step in ((netlist, 1e-12), (netlist, LANE_STEP), (reference, LANE_STEP)):
            _, wave = netlist_pulse(path, window + 1e-9, 1e-12, edge, capacitance, largest_step, LANE_OPTIONS)
            difference = wave[keep] - exact[keep]
            print(f"gen_package: {load}, {path} at steps up to {largest_step * 1e12:g} ps: peak "
                  f"{wave[keep].max() * 1e3:.2f} mV, {np.sqrt(np.mean(difference ** 2)) * 1e3:.3f} mV rms and "
                  f"{np.abs(difference).max() * 1e3:.3f} mV peak from the reference", flush=True)

    # Count time points at the lane's step
    for name, source in (("pulse", pulse_source(edge)), ("PRBS7", prbs_source(stop, edge=edge))):
        for path in (reference, netlist):
            try:
                accepted, rejected = transient_points(path, source, stop)
                print(f"gen_package: {name} over {stop * 1e9:g} ns, {path}: {accepted} time points accepted, "
                      f"{rejected} rejected", flush=True)
            except RuntimeError as error:
                print(f"gen_package: {name} over {stop * 1e9:g} ns, {path}: {error}", flush=True)


# Outputs


def plot_loss(model, netlist, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Simulate and clip to 4 GHz
    frequency, _, s21 = ac_response(netlist)
    keep = frequency <= 4e9
    frequency, netlist_loss = frequency[keep], insertion_loss_db(s21[keep])
    continuous = insertion_loss_db(continuous_s21(model, frequency))
    marked = netlist_loss[np.argmin(np.abs(frequency - LOSS_FREQUENCY))]

    # Draw at 600 by 400 pixels
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency / 1e9, netlist_loss, label="netlist, ngspice AC", linewidth=2)
    axes.semilogx(frequency / 1e9, continuous, "--", label="continuous line", linewidth=1.5)
    axes.plot([1.0], [marked], "o", color="black")
    axes.annotate(f"{marked:.2f} dB at 1 GHz", (1.0, marked), textcoords="offset points", xytext=(-115, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title(f"Package channel, {model.package.length_mm:g} mm trace and "
                   f"{model.package.via_impedance:g} ohm via")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def fit_errors(model):
    """Largest relative errors of the section's skin and dielectric branches against their targets."""
    frequency = fit_frequencies()
    series, shunt = section_immittances(model, frequency)
    length = model.package.length / model.package.sections
    skin = skin_impedance(model.package, model.resistance, frequency) * length
    dielectric = dielectric_admittance(model.package, frequency) * length
    return np.max(np.abs(series / skin - 1)), np.max(np.abs(shunt / dielectric - 1))


def accuracy_report(model):
    skin, dielectric = fit_errors(model)
    length = model.package.length
    print(f"gen_package: DC resistance {model.resistance * length:.3f} ohm (ladder), "
          f"{model.line_resistance * length:.3f} ohm (continuous line)")
    print(f"gen_package: branch fit to 50 GHz within {skin:.2%} (skin) and {dielectric:.2%} (dielectric)")
    frequency = np.logspace(7, np.log10(20e9), 300)
    reference = continuous_s21(model, frequency)
    ladder = s_parameters(ladder_abcd(model, frequency))[:, 1, 0]
    error = np.abs(ladder - reference)
    for limit in (2e9, 4e9, 10e9, 20e9):
        print(f"gen_package: ladder S21 error to {limit / 1e9:g} GHz {error[frequency <= limit].max():.4f}")
    for f in (1e9, 2e9):
        print(f"gen_package: loss at {f / 1e9:g} GHz {insertion_loss_db(continuous_s21(model, [f]))[0]:.3f} dB "
              f"(continuous line), {insertion_loss_db(s_parameters(ladder_abcd(model, [f]))[0, 1, 0]):.3f} dB "
              f"(ladder)")


def stale_lines(netlist, text):
    """Unified diff between a netlist on disk and freshly generated text, empty when they agree."""
    with tempfile.TemporaryDirectory(prefix="package_") as folder:
        fresh = Path(folder) / "package.spice"
        fresh.write_text(text)
        regenerated = fresh.read_text()
    committed = Path(netlist).read_text() if Path(netlist).is_file() else ""
    return list(difflib.unified_diff(committed.splitlines(True), regenerated.splitlines(True),
                                     str(netlist), "regenerated", n=1))


def main():
    parser = argparse.ArgumentParser(description="Generate the package channel netlist.")
    parser.add_argument("--check", action="store_true", help="exit 1 if the committed netlist is stale")
    parser.add_argument("--plot", action="store_true", help="draw the insertion loss plot")
    parser.add_argument("--s21", type=Path, help="write the continuous-line S-parameters as Touchstone")
    parser.add_argument("--cost", action="store_true", help="time a 100 ns transient at 1 ps steps")
    parser.add_argument("--compare", type=Path, metavar="NETLIST",
                        help="compare the far-end pulse and the time points with another netlist")
    args = parser.parse_args()

    print("gen_package: fitting the package model", flush=True)
    model = build_model()
    text = netlist_text(model)

    # Compare with the committed netlist
    if args.check:
        difference = stale_lines(NETLIST, text)
        if difference:
            sys.stdout.writelines(difference)
            print(f"gen_package: {NETLIST.relative_to(ROOT)} is stale, rerun channel/gen_package.py")
            return 1
        print(f"gen_package: {NETLIST.relative_to(ROOT)} is up to date")
        return 0

    NETLIST.write_text(text)
    print(f"gen_package: wrote {NETLIST.relative_to(ROOT)}, {model.package.sections} sections, "
          f"{len(model.skin_branches)} skin and {len(model.dielectric_branches)} dielectric branches", flush=True)
    accuracy_report(model)

    if args.s21:
        frequency = np.linspace(0, 20e9, 2001)
        continuous_network(model, frequency).write_touchstone(str(args.s21.with_suffix("")), skrf_comment=False)
        print(f"gen_package: wrote {args.s21.with_suffix('.s2p')}")
    if args.plot:
        plot_loss(model, NETLIST, PLOT)
        print(f"gen_package: wrote {PLOT.relative_to(ROOT)}, {PLOT.stat().st_size} bytes")
    if args.cost:
        seconds = transient_cost(NETLIST)
        print(f"gen_package: 100 ns PRBS7 transient at 1 ps steps took {seconds:.2f} CPU seconds")
    if args.compare:
        compare_netlists(args.compare, NETLIST)
    return 0


if __name__ == "__main__":
    sys.exit(main())
