#!/usr/bin/env python3
"""Receiver offset trim bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import model_run  # noqa: E402
from characterise import CharacteriseError, echoed, header_settings, read_table, rewrite_header  # noqa: E402

CODES = 128
START_CODE = 64
TRIM_BITS = 7
LINK = ROOT / "benches" / "offset_link.txt"

# DC sweep of the preamp
SWEEP_FULL = 0.09
SWEEP_STEP = 3e-3
PAIR_REACH = 3e-3
# Skip the direct Newton attempt in the codes sweep when this share of the end sweeps' points needed gmin stepping
FALLBACK_SHARE = 0.15

# Bisections
SLICER_RANGE = 0.06
SLICER_STEPS = 10
FRONT_RANGE = 0.15
FRONT_STEPS = 15
NEAR_RANGE = 5e-3
NEAR_STEPS = 6
DRIFT_RANGE = 15e-3
DRIFT_STEPS = 8
PREAMP_OUTPUT_OHMS = 2000
CLOCK_EDGE = 40e-12
CLOCK_OHMS = 100
EVEN_RISE = 0.3e-9
ODD_RISE = 0.8e-9
EVEN_READ = 0.75e-9
ODD_READ = 1.25e-9
READS = {"qe": EVEN_READ, "qo": ODD_READ}
READ_MARGIN = 50e-12

# Allow this much between the tables' prediction and the whole front end at the chosen code
AGREEMENT_LIMIT = 2e-3


class OffsetError(Exception):
    pass


def say(message):
    print(f"offset: {message}", flush=True)


def environment():
    """Return the corner and sample that signoff passes to a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise OffsetError(f"the environment lacks {', '.join(missing)}; run this bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise OffsetError(f"{name} names {os.environ[name]}, which is not a file")
    return {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
            "seed": os.environ.get("SIGNOFF_SEED", "")}


def other_temperature(temp):
    """Return the end of -40 to 125 C farther from the trim temperature."""
    return -40.0 if temp - (-40.0) > 125.0 - temp else 125.0


# Decks

def instances(slicer_inputs=None):
    """Return the front end's instances, always in the same order.

    ngspice draws each device's mismatch in the order of the instances, so every deck of one
    sample lists the same instances in the same order and only their connections change. The
    preamp sweep stops after the ladder, which leaves the draws of the instances before it alone."""
    lines = ["xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn rx_vdd 0 preamp",
             "xladder vref ladder_hi ladder_lo rx_vddq 0 vref_ladder",
             "cinp inp 0 {c_rx_input}", "cinn inn 0 {c_rx_input}",
             "coutp outp 0 {c_preamp_out}", "coutn outn 0 {c_preamp_out}"]
    if slicer_inputs is None:
        return lines
    even, odd = slicer_inputs
    return lines + ["xinput pad vmid vref vref_hi vref_lo cal swap refsel inp inn rx_vdd 0 rx_input",
                    f"xeven {even[0]} {even[1]} sclk qe qe_b rx_vdd 0 slicer",
                    f"xodd {odd[0]} {odd[1]} sclk_b qo qo_b rx_vdd 0 slicer"]


def preamble(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'top' / 'wires.spice'}",
            "v_rx_vdd rx_vdd 0 {vdd}", "v_rx_vddq rx_vddq 0 {vddq_rx}",
            "v_cal cal 0 {vdd}", "v_swap swap 0 0", "v_refsel refsel 0 0",
            "v_pad pad_source 0 {vddq_tx/4}", "r_pad pad_source pad 25", "v_vmid vmid 0 {vddq_tx/4}"]


def trim_sources(code, vdd):
    return [f"v_trim{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(TRIM_BITS - 1, -1, -1)]


def trim_alters(code, vdd):
    return [f"alter v_trim{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(TRIM_BITS - 1, -1, -1)]


def tap_sources():
    """Drive the calibration taps as common plus and minus half of vdiff, around the ladder's own vref."""
    return ["v_common common 0 {vddq_rx/4}", "v_diff vdiff 0 0",
            "e_hi tap_hi common vdiff 0 0.5", "e_lo tap_lo common vdiff 0 -0.5",
            "r_hi tap_hi vref_hi 10", "r_lo tap_lo vref_lo 10"]


def sweep_deck(header, netlist, settings, sweeps, direct=True):
    """Return a deck that DC-sweeps vdiff at each code and writes the preamp's output difference and mean.

    ngspice solves every point of a DC sweep from scratch in HSPICE mode. At 27 C and below the direct
    Newton attempt fails at many points before gmin stepping finds them, so direct=False skips it."""
    vdd = settings["vdd"]
    lines = preamble(f"Purlin preamp offset sweep at {settings['corner']}", header, netlist)
    lines += tap_sources() + trim_sources(START_CODE, vdd)
    # Drive the preamp from the taps through the pass gates' resistance, since the pass gates carry no DC
    lines += ["r_input_p vref_hi inp 150", "r_input_n vref_lo inn 150"]
    lines += instances()
    lines += [".option klu" + ("" if direct else " noopiter"), ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "op", "let vref_level = v(vref)", "let tap_step = v(ladder_hi) - v(vref)",
              'echo "vref_level = $&vref_level"', 'echo "tap_step = $&tap_step"',
              "alter v_common dc = $&vref_level", "destroy all"]
    for code, (low, high) in sweeps.items():
        lines += trim_alters(code, vdd)
        lines += [f"dc v_diff {low:.6g} {high + SWEEP_STEP / 2:.6g} {SWEEP_STEP:.6g}",
                  "let difference = v(outp) - v(outn)", "let mean = (v(outp) + v(outn))/2",
                  f"wrdata sweep{code:03d}.txt difference mean", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def clock_sources():
    """Return the slicer clocks with real edges, sclk rising first and sclk_b half a period later.

    Both start low, so each slicer starts from its reset state and makes one decision from it."""
    lines = []
    for name, rise in (("sclk", EVEN_RISE), ("sclk_b", ODD_RISE)):
        points = f"0 0 {rise:.4g} 0 {rise + CLOCK_EDGE:.4g} {{vdd}}"
        lines += [f"v_{name} {name}_source 0 pwl({points})", f"r_{name} {name}_source {name} {CLOCK_OHMS}"]
    return lines


def bisection_lines(label, searches, steps, vdd):
    """Return control lines that bisect sources for their outputs' flips, echoing label_output = value.

    searches maps each output to its source and range. Sources of different outputs move together,
    one transient a step. An output that never read low (or high) in the search flips below (or
    above) its range, and the search echoes that end with label_output_outside = 1."""
    lines = []
    for output, (source, low, high) in searches.items():
        lines += [f"let low_{output} = {low:.6g}", f"let high_{output} = {high:.6g}",
                  f"let moved_low_{output} = 0", f"let moved_high_{output} = 0"]
    lines += ["let k = 0", f"while k lt {steps}"]
    for output, (source, _, _) in searches.items():
        lines += [f"  let middle_{output} = (low_{output} + high_{output})/2",
                  f"  alter {source} dc = $&middle_{output}"]
    # Stop each transient just after its last read, which leaves the time steps before it unchanged
    stop = max(READS[output] for output in searches) + READ_MARGIN
    lines += [f"  tran 5p {stop:.3g}"]
    for output in searches:
        lines += [f"  meas tran read_{output} find v({output}) at={READS[output]:.4g}",
                  f"  if read_{output} gt {vdd / 2:.6g}",
                  f"    let high_{output} = middle_{output}", f"    let moved_high_{output} = 1", "  else",
                  f"    let low_{output} = middle_{output}", f"    let moved_low_{output} = 1", "  end"]
    lines += ["  destroy all", "  let k = k + 1", "end"]
    for output in searches:
        lines += [f"let flip_{output} = (low_{output} + high_{output})/2",
                  f"let outside_{output} = 2 - moved_low_{output} - moved_high_{output}",
                  f'echo "{label}_{output} = $&flip_{output}"', f'echo "{label}_{output}_outside = $&outside_{output}"']
    return lines


def slicer_deck(header, netlist, settings, common):
    """Return a deck that bisects each slicer's own offset, its inputs driven at the preamp's output level."""
    lines = preamble(f"Purlin slicer offsets at {settings['corner']}", header, netlist)
    lines += tap_sources() + trim_sources(START_CODE, settings["vdd"]) + clock_sources()
    lines += [f"v_slicer_common slicer_common 0 {common:.6g}"]
    for side in ("even", "odd"):
        lines += [f"v_{side}_diff {side}_diff 0 0",
                  f"e_{side}_p {side}_source_p slicer_common {side}_diff 0 0.5",
                  f"e_{side}_n {side}_source_n slicer_common {side}_diff 0 -0.5",
                  f"r_{side}_p {side}_source_p {side}_p {PREAMP_OUTPUT_OHMS}",
                  f"r_{side}_n {side}_source_n {side}_n {PREAMP_OUTPUT_OHMS}",
                  f"c_{side}_p {side}_p 0 {{c_preamp_out}}", f"c_{side}_n {side}_n 0 {{c_preamp_out}}"]
    lines += instances((("even_p", "even_n"), ("odd_p", "odd_n")))
    lines += [".option method=gear", ".control", "option numdgt=10"]
    searches = {"qe": ("v_even_diff", -SLICER_RANGE, SLICER_RANGE), "qo": ("v_odd_diff", -SLICER_RANGE, SLICER_RANGE)}
    lines += bisection_lines("slicer", searches, SLICER_STEPS, settings["vdd"])
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def front_end_deck(header, netlist, settings, searches):
    """Return a deck that bisects the whole front end's offset, the taps as its inputs.

    searches holds (label, code, {output: (centre, range)}, steps). The two slicers share the
    input, so each output has its own bisection."""
    vdd = settings["vdd"]
    lines = preamble(f"Purlin front end offset at {settings['corner']}", header, netlist)
    lines += tap_sources() + trim_sources(START_CODE, vdd) + clock_sources()
    lines += instances((("outp", "outn"), ("outp", "outn")))
    lines += [".option method=gear", ".control", "option numdgt=10", "op", "let vref_level = v(vref)",
              "alter v_common dc = $&vref_level", "destroy all"]
    for label, code, windows, steps in searches:
        lines += trim_alters(code, vdd)
        for output, (centre, span) in windows.items():
            lines += bisection_lines(label, {output: ("v_diff", centre - span, centre + span)}, steps, vdd)
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def front_end_offsets(folder, name, header, netlist, settings, searches):
    """Bisect the whole front end, and search again over the whole range where a flip fell outside its window."""
    result = characterise.simulate_klu(folder, name, front_end_deck(header, netlist, settings, searches))
    found = {label: flips(result.log, label) for label, _, _, _ in searches}
    again = [(label, code, {output: (0.0, FRONT_RANGE) for output, (_, outside) in found[label].items() if outside},
              FRONT_STEPS) for label, code, _, _ in searches]
    again = [search for search in again if search[2]]
    if again:
        say(f"searching {', '.join(search[0] for search in again)} again over +-{FRONT_RANGE * 1e3:.0f} mV")
        result = characterise.simulate_klu(folder, name + "_wide", front_end_deck(header, netlist, settings, again))
        for label, _, windows, _ in again:
            for output in windows:
                found[label][output] = flips(result.log, label, (output,))[output]
    return found


# Tables

def sweep_windows(end_offsets, codes=CODES):
    """Return a pair of points one sweep step apart for each code, around the line between the end codes' nulls.

    The preamp is linear well beyond the few millivolts by which a code's null leaves that line,
    so the pair's straight line finds the null and the gain there at a fifth of a sweep's cost."""
    first, last = end_offsets
    windows = {}
    for code in range(codes):
        guess = first + (last - first) * code / (codes - 1)
        low = min(max(guess - SWEEP_STEP / 2, -SWEEP_FULL), SWEEP_FULL - SWEEP_STEP)
        windows[code] = (low, low + SWEEP_STEP)
    return windows


def null_from_pair(inputs, difference, mean):
    """Return the null, gain and output mean from two points, refusing a null beyond PAIR_REACH of them."""
    if len(inputs) != 2 or not inputs[1] > inputs[0]:
        raise CharacteriseError("a pair needs two increasing inputs")
    gain = (difference[1] - difference[0]) / (inputs[1] - inputs[0])
    if not gain > 0:
        raise CharacteriseError(f"the preamp's output falls with its input near {inputs[0] * 1e3:.1f} mV")
    null = inputs[0] - difference[0] / gain
    if not inputs[0] - PAIR_REACH <= null <= inputs[1] + PAIR_REACH:
        raise CharacteriseError(f"the null at {null * 1e3:.1f} mV lies beyond the pair's reach")
    level = mean[0] + (mean[1] - mean[0]) * (null - inputs[0]) / (inputs[1] - inputs[0])
    return float(null), float(gain), float(level)


def null_and_slope(inputs, difference, mean):
    """Return the input at the output's zero, the gain there and the output mean there."""
    null = characterise.null_input(inputs, difference)
    index = int(np.clip(np.searchsorted(inputs, null), 1, len(inputs) - 1))
    gain = (difference[index] - difference[index - 1]) / (inputs[index] - inputs[index - 1])
    if not gain > 0:
        raise OffsetError(f"the preamp's output falls with its input near {null * 1e3:.1f} mV")
    level = float(np.interp(null, inputs, mean))
    return null, float(gain), level


def sweep(folder, header, netlist, settings, name, sweeps, direct=True):
    result = characterise.simulate(folder, name, sweep_deck(header, netlist, settings, sweeps, direct))
    found, failed = {}, {}
    for code in sweeps:
        try:
            inputs, difference, mean = read_table(result.folder / f"sweep{code:03d}.txt", 3)
            measure = null_from_pair if len(inputs) == 2 else null_and_slope
            found[code] = measure(inputs, difference, mean)
        except CharacteriseError as error:
            failed[code] = error
    return found, failed, result


def preamp_table(folder, header, netlist, settings):
    """Return the preamp's null, gain and output mean at every code, and the ladder's vref and tap step."""
    full = (-SWEEP_FULL, SWEEP_FULL)
    ends, failed, result = sweep(folder, header, netlist, settings, "sweep_ends", {0: full, CODES - 1: full})
    if failed:
        raise OffsetError(f"the preamp's end codes have no null within +-{SWEEP_FULL * 1e3:.0f} mV: {failed}")
    taps = {name: echoed(result.log, name) for name in ("vref_level", "tap_step")}
    points = sum(len(read_table(result.folder / f"sweep{code:03d}.txt", 3)[0]) for code in (0, CODES - 1))
    stepped = fallbacks(result.log)
    direct = stepped < FALLBACK_SHARE * points
    say(f"{stepped} of the end sweeps' {points} points needed gmin stepping, so the codes sweep "
        f"{'tries' if direct else 'skips'} the direct Newton attempt")
    table, failed, _ = sweep(folder, header, netlist, settings, "sweep_codes",
                             sweep_windows((ends[0][0], ends[CODES - 1][0])), direct)
    if failed:
        say(f"sweeping codes {sorted(failed)} again over the whole range")
        again, failed, _ = sweep(folder, header, netlist, settings, "sweep_again", {code: full for code in failed},
                                 direct)
        if failed:
            raise OffsetError(f"the preamp has no null within +-{SWEEP_FULL * 1e3:.0f} mV at codes {sorted(failed)}")
        table.update(again)
    return [table[code] for code in range(CODES)], taps


def fallbacks(log):
    """Return how many operating points of a run fell back to gmin stepping."""
    return len(re.findall(r"^Note: Starting (?:dynamic |true )?gmin stepping", log, re.M))


def flips(log, label, outputs=("qe", "qo")):
    """Return each output's flip from a bisection and whether it lay outside the range searched."""
    return {output: (echoed(log, f"{label}_{output}"), echoed(log, f"{label}_{output}_outside") > 0.5)
            for output in outputs}


def offset_table(preamp, slicers):
    """Return each slicer's input-referred offset at every code.

    The front end flips where the preamp's output difference, gain times the input less the
    null, equals the slicer's own offset."""
    return [[null + slicers[k] / gain for k in range(2)] for null, gain, _ in preamp]


def write_lane_offsets(path, table, tap_step, gain):
    lines = ["# Offsets of one receiver in mV, even and odd slicer, written by benches/offset.py",
             f"vref_step_mv {tap_step * 1e3:.6g}", f"preamp_gain {gain:.6g}"]
    lines += [f"{code} {even * 1e3:.6g} {odd * 1e3:.6g}" for code, (even, odd) in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def worst(values):
    """Return the largest magnitude of the values given."""
    values = list(values)
    if not values:
        raise OffsetError("no offsets to judge")
    return max(abs(value) for value in values)


# Bench

def run(settings, folder):
    header_text = settings["header"].read_text()
    corner = header_settings(header_text)
    settings = dict(settings, vdd=corner["vdd"], temp=corner["temp"])
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    netlist = settings["netlist"].resolve()
    say(f"corner {settings['corner']} at {corner['temp']:g} C, sample seed {settings['seed'] or 'none'}")

    # Sweep the preamp at every code
    preamp, taps = preamp_table(folder, header, netlist, settings)
    nulls = np.array([row[0] for row in preamp])
    say(f"preamp null {nulls[0] * 1e3:+.2f} mV at code 0, {nulls[START_CODE] * 1e3:+.2f} at {START_CODE}, "
        f"{nulls[-1] * 1e3:+.2f} at {CODES - 1}; gain {preamp[START_CODE][1]:.2f}, "
        f"output mean {preamp[START_CODE][2]:.3f} V; taps {taps['tap_step'] * 1e3:.3f} mV apart")

    # Bisect each slicer alone at the preamp's output level
    result = characterise.simulate_klu(folder, "slicers", slicer_deck(header, netlist, settings, preamp[START_CODE][2]))
    slicer = flips(result.log, "slicer")
    for output, (value, outside) in slicer.items():
        if outside:
            raise OffsetError(f"slicer {output} did not flip within +-{SLICER_RANGE * 1e3:.0f} mV")
    slicers = [slicer["qe"][0], slicer["qo"][0]]
    say(f"slicer offsets {slicers[0] * 1e3:+.2f} mV (even) and {slicers[1] * 1e3:+.2f} mV (odd)")

    # Let the logic's offset loop pick the code from the tables
    table = offset_table(preamp, slicers)
    lane_offsets = folder / "lane_offsets.txt"
    write_lane_offsets(lane_offsets, table, taps["tap_step"], preamp[START_CODE][1])
    report = model_run.run(LINK, "offset", folder / "model", extra=["--lane-offsets", str(lane_offsets)])
    if report.get("failures", 1) != 0:
        raise OffsetError(f"the model's offset scenario failed {report.get('failures')} checks "
                          f"(log in {folder / 'model' / 'model.log'})")
    code, flagged = int(report["offset_code"]), int(report["offset_flagged"])
    say(f"the offset loop ended at code {code}{', flagged' if flagged else ''}")

    # Confirm on the whole front end at the starting and the chosen code, near the tables' prediction
    near = lambda code: {output: (table[code][k], NEAR_RANGE) for k, output in enumerate(("qe", "qo"))}
    searches = [("after", code, near(code), NEAR_STEPS)]
    if code != START_CODE:
        searches.insert(0, ("before", START_CODE, near(START_CODE), NEAR_STEPS))
    found = front_end_offsets(folder, "front_end", header, netlist, settings, searches)
    after = found["after"]
    before = found.get("before", after)
    predicted = table[code]
    agreement = worst(after[output][0] - predicted[k] for k, output in enumerate(("qe", "qo")))
    say(f"front end at code {code}: {after['qe'][0] * 1e3:+.2f} and {after['qo'][0] * 1e3:+.2f} mV, "
        f"the tables predicted {predicted[0] * 1e3:+.2f} and {predicted[1] * 1e3:+.2f} mV")
    if agreement > AGREEMENT_LIMIT and not any(outside for _, outside in after.values()):
        raise OffsetError(f"the whole front end differs from the tables by {agreement * 1e3:.2f} mV at code {code}")

    # Measure the trimmed receiver at the other end of the temperature range
    other = other_temperature(corner["temp"])
    other_header = folder / "header_other.spice"
    other_header.write_text(rewrite_header(header_text, temp=other))
    windows = {output: (after[output][0], DRIFT_RANGE) for output in ("qe", "qo")}
    drift = front_end_offsets(folder, "front_end_other", other_header, netlist, settings,
                              [("drift", code, windows, DRIFT_STEPS)])["drift"]

    figures = {
        "after_mv": worst(value for value, _ in after.values()) * 1e3,
        "before_mv": worst(value for value, _ in before.values()) * 1e3,
        "drift_mv": worst(value for value, _ in drift.values()) * 1e3,
        "after_even_mv": after["qe"][0] * 1e3,
        "after_odd_mv": after["qo"][0] * 1e3,
        "slicer_even_mv": slicers[0] * 1e3,
        "slicer_odd_mv": slicers[1] * 1e3,
        "code": code,
        "flagged": flagged,
        "agreement_mv": agreement * 1e3,
        "drift_temp_c": other,
    }
    beyond = [label for label, found in (("after", after), ("before", before), ("drift", drift))
              if any(outside for _, outside in found.values())]
    if beyond:
        say(f"the {', '.join(beyond)} offset lies beyond +-{FRONT_RANGE * 1e3:.0f} mV, printed at the range's end")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Trim one receiver's offset with the logic's loop and confirm it.")
    parser.parse_args()
    try:
        settings = environment()
        folder = settings["folder"].resolve()
        figures = run(settings, folder)
    except (OffsetError, CharacteriseError, model_run.ModelError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
