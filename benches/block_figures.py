#!/usr/bin/env python3
"""Block deck figures from text lines"""

import argparse
import os
import re
import sys
from pathlib import Path

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class MissingLine(Exception):
    pass


def matches(text, pattern, least=1):
    """Return the number groups of every line that matches, at least `least` of them."""
    found = [tuple(float(group) for group in match.groups())
             for match in re.finditer(r"^\s*" + pattern + r"\s*$", text, re.MULTILINE)]
    if len(found) < least:
        readable = pattern.replace(NUMBER, "N").replace("\\", "")
        raise MissingLine(f"{len(found)} lines read '{readable}', expected at least {least}")
    return found


def check(text, name):
    """Return 0 for a 'NAME pass' line and 1 for a 'NAME FAIL' line."""
    found = re.findall(rf"^\s*{name} (pass|FAIL)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MissingLine(f"{len(found)} lines read '{name} pass' or '{name} FAIL', expected one")
    return 0 if found[0] == "pass" else 1


def clk_rx(text):
    figures = []
    for duty, period in matches(text, rf"duty cycle {NUMBER} percent over a period of {NUMBER} ps", 2):
        figures += [("duty_pct", duty), ("period_ps", period)]
    for rise, fall in matches(text, rf"delay {NUMBER} ps on the rising pad edge and {NUMBER} ps on the falling one", 2):
        figures += [("delay_rise_ps", rise), ("delay_fall_ps", fall)]
    (capacitance,), = matches(text, rf"pad capacitance {NUMBER} fF")
    return figures + [("pad_capacitance_ff", capacitance)]


def slicer_resolve(text):
    figures = []
    cases = matches(text, rf"common mode {NUMBER} V slowest 5 mV decision {NUMBER} ps and slowest 50 mV decision "
                          rf"{NUMBER} ps", 3)
    for common_mode, small, large in cases:
        # Keep the budget's own common mode apart from the other two
        name = "resolve_5mv_ps" if abs(common_mode - 0.35) < 1e-6 else "resolve_5mv_other_cm_ps"
        figures += [(name, small), ("resolve_50mv_ps", large)]
    if not any(name == "resolve_5mv_ps" for name, _ in figures):
        raise MissingLine("no case at 0.35 V common mode")
    (wrong,), = matches(text, rf"wrong decisions {NUMBER}")
    return figures + [("wrong_decisions", wrong)]


def slicer_offset(text):
    (mean, sigma, count), = matches(text, rf"offset mean {NUMBER} mV and sigma {NUMBER} mV over {NUMBER} samples")
    (widest, clipped), = matches(text, rf"largest hysteresis {NUMBER} mV and {NUMBER} samples at the range edge")
    return [("offset_mean_mv", mean), ("offset_sigma_mv", sigma), ("samples", count),
            ("hysteresis_max_mv", widest), ("samples_at_range_edge", clipped)]


def deskew_steps(text):
    figures = []
    for label in ("range_ps", "max_step_ps", "min_step_ps"):
        (rise, fall), = matches(text, rf"{label} rise {NUMBER} fall {NUMBER}")
        figures += [(f"{label[:-3]}_rise_ps", rise), (f"{label[:-3]}_fall_ps", fall)]
    return figures


def div4(text):
    (rise, fall), = matches(text, rf"div4_ck_to_q_ps rise {NUMBER} fall {NUMBER}")
    (highest,), = matches(text, rf"div4_highest_clock_ghz {NUMBER}")
    return [("check_failures", check(text, "div4_check")), ("ck_to_q_rise_ps", rise), ("ck_to_q_fall_ps", fall),
            ("highest_clock_ghz", highest)]


def deser_chain(text):
    figures = [("check_failures", check(text, "deser_chain_check"))]
    margin = rf"data setup {NUMBER} hold {NUMBER} lclk setup {NUMBER} hold {NUMBER} word setup {NUMBER} hold {NUMBER}"
    for side in ("even", "odd"):
        (values,) = matches(text, rf"{side}_margins_ps {margin}")
        figures += [(f"{side}_data_setup_margin_ps", values[0]), (f"{side}_margin_min_ps", min(values))]
    return figures


def serialiser(text):
    names = ("latency_ns", "edge_rise_ps", "edge_fall_ps", "duty_error_pct", "clock_lane_duty_error_pct",
             "supply_power_uw")
    figures = []
    for name in names:
        (value,), = matches(text, rf"serialiser: RESULT {name} {NUMBER}")
        figures.append((name, value))
    (errors, bits), = matches(text, rf"serialiser: RESULT bit_errors {NUMBER} of {NUMBER}")
    (clock_rise, clock_fall), = matches(text, rf"serialiser: RESULT clock_lane_edge_ps {NUMBER} {NUMBER}")
    (flop, _), = matches(text, rf"serialiser: RESULT flop_setup_plus_clock_to_q_ps {NUMBER} at setup {NUMBER}")
    (mux, _), = matches(text, rf"serialiser: RESULT mux_setup_plus_clock_to_q_ps {NUMBER} at setup {NUMBER}")
    (misses,), = matches(text, rf"serialiser: {NUMBER} budget checks missed")
    return figures + [("bit_errors", errors), ("bits", bits), ("clock_lane_edge_rise_ps", clock_rise),
                      ("clock_lane_edge_fall_ps", clock_fall), ("flop_setup_plus_clock_to_q_ps", flop),
                      ("mux_setup_plus_clock_to_q_ps", mux), ("budget_misses", misses)]


READERS = {"clk_rx": clk_rx, "slicer_resolve": slicer_resolve, "slicer_offset": slicer_offset,
           "deskew_steps": deskew_steps, "div4": div4, "deser_chain": deser_chain, "serialiser": serialiser}


def main():
    parser = argparse.ArgumentParser(description="Print the figures of a block deck's text lines as name = number.")
    parser.add_argument("bench", help=", ".join(sorted(READERS)))
    parser.add_argument("--log", help="deck output to read (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args()
    if args.bench not in READERS:
        print(f"block_figures: unknown bench '{args.bench}', expected one of {', '.join(sorted(READERS))}",
              file=sys.stderr)
        return 2
    if args.log:
        log = Path(args.log)
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("block_figures: give --log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not log.is_file():
        print(f"block_figures: no deck output at {log}", file=sys.stderr)
        return 1
    try:
        figures = READERS[args.bench](log.read_text(errors="replace"))
    except MissingLine as error:
        print(f"block_figures: {args.bench}: {error} in {log}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
