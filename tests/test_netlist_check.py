"""Netlist check tests: registered outputs, clock-domain crossings, the receiver"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECKER = ROOT / "tools" / "netlist_check.py"
CASES = ROOT / "tests" / "cases" / "netlist"
FLOW_LIST = ROOT / "flow" / "purlin_rx" / "crossings.tcl"
BUILD = ROOT / "build" / "netlist_check"

FRONT_END = ["trim", "deskew_en", "deskew_code", "replica_code", "replica_en", "lane_rst", "cal", "swap", "refsel"]
RESULTS = [f"g_lane\\[*\\].u_slice.u_lane.{name}*" for name in
           ("even_major", "odd_major", "prbs_pass", "frame_pass", "lane_match", "frame_lane", "marker_phase",
            "marker_found", "marker_slip")]
SETTINGS = ["g_lane\\[*\\].u_slice.u_align.slip*", "g_lane\\[*\\].u_slice.u_align.word_delay*", "u_sequencer.expect_lane*", "lane_shift*"]


def report(message):
    print(f"test_netlist_check: {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


@pytest.fixture(autouse=True)
def tools_present():
    tool("yosys")
    tool("tclsh")


def check(*arguments, path=None):
    """Run the checker from the project root and return its exit code and its whole output."""
    command = [sys.executable, str(CHECKER)] + [str(argument) for argument in arguments]
    report("run " + " ".join(command[1:]))
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = str(path)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout + result.stderr


def case(name, *arguments):
    return check("--rtl", CASES / name, "--top", name, *arguments)


def lines(output, word):
    return [line for line in output.splitlines() if line.startswith(word)]


def load_checker():
    spec = importlib.util.spec_from_file_location("netlist_check", CHECKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Registered outputs

def test_port_from_a_flop_passes():
    code, output = case("ports", "--registered", "held")
    assert code == 0
    assert re.search(r"^  held\s+4\s+4\s+pass$", output, re.MULTILINE)
    assert "netlist_check: PASS" in output


def test_port_from_a_comparator_decode_fails():
    code, output = case("ports", "--registered", "above")
    assert code == 1
    assert re.search(r"^  above\s+1\s+0\s+FAIL$", output, re.MULTILINE)
    assert "above is driven by $gt cell" in output


def test_port_bit_tied_to_a_constant_fails():
    code, output = case("ports", "--registered", "tied")
    assert code == 1
    assert re.search(r"^  tied\s+2\s+1\s+FAIL$", output, re.MULTILINE)
    assert "tied[1] is driven by constant 0" in output


def test_ports_from_an_input_or_nothing_fail():
    code, output = case("ports", "--registered", "echo", "open")
    assert code == 1
    assert "echo is driven by input port bypass" in output
    assert "open is driven by constant x" in output
    assert "FAIL, 2 failed checks" in output


def test_missing_port_fails_clearly():
    code, output = case("ports", "--registered", "held", "replica_en", "value")
    assert code == 1
    assert "FAIL, ports has no port replica_en" in output
    assert "FAIL, value is an input port" in output


@pytest.mark.parametrize("order", [["held", "above"], ["above", "held"]])
def test_verdict_in_either_order(order):
    code, output = case("ports", "--registered", *order)
    assert code == 1
    assert "FAIL, 1 failed check" in output
    table = [line.split() for line in output.splitlines() if line.startswith("  ") and not line.startswith("   ")]
    assert [row[0] for row in table] == ["port"] + order
    report(f"ports in the order {' '.join(order)}: one failure, above")


# Crossings against a list

def test_unlisted_crossing_is_named():
    code, output = case("two_clocks", "--crossings", CASES / "two_clocks" / "held_only.tcl")
    assert code == 1
    assert lines(output, "UNLISTED") == [
        "UNLISTED clk_a -> clk_lane0 g_slot[0].u_slot.toggle  (into g_slot[0].u_slot.toggle_meta pin D)",
        "UNLISTED clk_a -> clk_lane1 g_slot[1].u_slot.toggle  (into g_slot[1].u_slot.toggle_meta pin D)",
    ]
    assert lines(output, "listed") == [
        "listed   clk_a -> clk_lane0 g_slot[0].u_slot.held bits 0-3",
        "listed   clk_a -> clk_lane1 g_slot[1].u_slot.held bits 0-3",
    ]
    assert "crossings: 10 starts, 2 unlisted, 0 stale patterns" in output


def test_complete_list_passes():
    code, output = case("two_clocks", "--crossings", CASES / "two_clocks" / "both.tcl")
    assert code == 0
    assert not lines(output, "UNLISTED") and not lines(output, "STALE")
    assert "crossings: 10 starts, 0 unlisted, 0 stale patterns" in output


def test_stale_patterns_fail():
    code, output = case("two_clocks", "--crossings", CASES / "two_clocks" / "stale.tcl")
    assert code == 1
    stale = lines(output, "STALE")
    assert len(stale) == 2
    assert "g_slot\\[*\\].u_slot.flag*" in stale[0] and "names 2 flip-flop bits on clk_lane0, clk_lane1" in stale[0]
    assert "g_slot\\[*\\].u_slot.gone*" in stale[1] and "names no flip-flop" in stale[1]
    assert "0 unlisted, 2 stale patterns" in output


def test_patterns_follow_tcl_string_match():
    # Unescaped brackets make a set of characters in Tcl, so the held pattern names nothing
    code, output = case("two_clocks", "--crossings", CASES / "two_clocks" / "unescaped.tcl")
    assert code == 1
    assert [line.split()[4] for line in lines(output, "UNLISTED")] == ["g_slot[0].u_slot.held", "g_slot[1].u_slot.held"]
    assert lines(output, "STALE") == ["STALE    clk_a -> clk_lane* g_slot[*].u_slot.held*  (names no flip-flop)"]


def test_flow_list_evaluates_in_tclsh():
    checker = load_checker()
    clocks = ["clk125", "rclk250"] + [f"lclk{lane}" for lane in range(18)]
    names = ["link_up_local", "divider[2]", "divider[1]", "g_lane[3].u_slice.u_lane.fifo.entries[0][5]",
             "g_lane[13].u_slice.u_lane.fifo.entries[0][5]", "g_lane[3].u_slice.u_lane.even_major"]
    entries, _ = checker.run_matcher(FLOW_LIST, clocks, names, [], 60)
    report(f"{FLOW_LIST.relative_to(ROOT)} gives {len(entries)} entries")
    assert len(entries) == 2 + 2 * 18
    first = entries[0]
    assert (first["launches"], first["captures"]) == (["clk125"], ["rclk250"])
    patterns = {pattern: [names[index] for index in found] for pattern, found in first["patterns"].values()}
    assert patterns["link_up_local*"] == ["link_up_local"]
    second = {pattern: [names[index] for index in found] for pattern, found in entries[1]["patterns"].values()}
    assert second["divider\\[2\\]*"] == ["divider[2]"]
    assert second["g_lane\\[*\\].u_slice.u_lane.even_major*"] == ["g_lane[3].u_slice.u_lane.even_major"]
    lane = entries[2 + 2 * 3]
    assert (lane["launches"], lane["captures"]) == (["lclk3"], ["rclk250"])
    fifo = {pattern: [names[index] for index in found] for pattern, found in lane["patterns"].values()}
    assert fifo["g_lane\\[3\\].u_slice.u_lane.fifo.entries*"] == ["g_lane[3].u_slice.u_lane.fifo.entries[0][5]"]


# Settings register to register

def test_settings_through_enable_and_clear_pass():
    code, output = case("settings", "--crossings", CASES / "settings" / "crossings.tcl",
                        "--direct", "clk_ctl", "clk_data", "shift_b*", "shift_c*")
    assert code == 0
    assert "pass shift_b*: 2 capture inputs from 2 bits, every one on D directly" in output
    assert "pass shift_c*: 2 capture inputs from 2 bits, every one on D directly" in output


@pytest.mark.parametrize("patterns", [["shift_a*"], ["shift_a*", "shift_b*"], ["shift_b*", "shift_a*"]])
def test_setting_through_a_mux_fails(patterns):
    code, output = case("settings", "--direct", "clk_ctl", "clk_data", *patterns)
    assert code == 1
    assert "FAIL shift_a*: 2 capture inputs from 1 bit, 2 through logic" in output
    assert "shift_a[0] -> selected[0] pin D, driven by $mux cell" in output
    assert "FAIL, 1 failed check" in output


def test_direct_pattern_that_names_nothing_fails():
    code, output = case("settings", "--direct", "clk_ctl", "clk_data", "shift_gone*")
    assert code == 1
    assert "FAIL shift_gone*: names no flip-flop of clk_ctl" in output


def test_direct_check_on_an_unknown_clock_is_an_error():
    code, output = case("settings", "--direct", "clk_ctl", "clk_none", "shift_b*")
    assert code == 2
    assert "no flip-flop of settings runs on clock clk_none, only on clk_ctl, clk_data" in output


# Missing and garbled input

BAD_LISTS = {
    "garbled.tcl": "missing close-bracket",
    "unset.tcl": "does not set crossing_list",
    "short_entry.tcl": "entry 0 of crossing_list is not {LAUNCH CAPTURE {PATTERN ...}}",
    "none.tcl": "no crossing list",
}


@pytest.mark.parametrize("name", BAD_LISTS)
def test_bad_crossing_list_is_an_error(name):
    code, output = case("two_clocks", "--crossings", CASES / "two_clocks" / name)
    assert code == 2
    assert BAD_LISTS[name] in output


BAD_NETLISTS = {
    "empty.json": "is empty",
    "truncated.json": "cannot parse netlist",
    "no_modules.json": "holds no modules",
    "no_top.json": "holds no module top",
    "no_directions.json": "is garbled (KeyError: 'port_directions')",
    "hierarchical.json": "is not flat: cell u_inner is an instance of inner",
    "loop.json": "combinational loop through $not cell",
    "gated_clock.json": "takes its clock from $and cell gate, not from a clock port",
    "latch.json": "cell hold is a latch ($dlatch)",
    "none.json": "cannot read netlist",
}


@pytest.mark.parametrize("name", BAD_NETLISTS)
def test_bad_netlist_is_an_error(name):
    code, output = check("--netlist", CASES / "netlists" / name, "--top", "top",
                         "--crossings", CASES / "settings" / "crossings.tcl")
    assert code == 2
    assert BAD_NETLISTS[name] in output


def test_single_clock_design_has_nothing_to_cross():
    code, output = case("ports", "--crossings", CASES / "ports" / "empty_list.tcl")
    assert code == 2
    assert "ports has no path from one clock to another, so the crossing check saw nothing" in output


def test_missing_rtl_folder_is_an_error(tmp_path):
    code, output = check("--rtl", tmp_path / "none", "--registered", "trim")
    assert code == 2
    assert "no RTL folder" in output


def test_folder_without_sources_is_an_error(tmp_path):
    code, output = check("--rtl", tmp_path, "--registered", "trim")
    assert code == 2
    assert "no .sv files in" in output


def test_rtl_that_does_not_elaborate_is_an_error():
    code, output = case("broken", "--registered", "q")
    assert code == 2
    assert "Yosys failed on broken" in output


def test_missing_tools_are_errors(tmp_path):
    code, output = case("ports", "--registered", "held", "--write-netlist", tmp_path / "ports.json")
    assert code == 0
    empty = tmp_path / "bin"
    empty.mkdir()
    code, output = check("--rtl", CASES / "ports", "--top", "ports", "--registered", "held", path=empty)
    assert code == 2 and "yosys is not on PATH" in output
    code, output = check("--netlist", tmp_path / "ports.json", "--top", "ports",
                         "--crossings", CASES / "settings" / "crossings.tcl", path=empty)
    assert code == 2 and "tclsh is not on PATH" in output


def test_time_out_is_an_error():
    code, output = case("ports", "--registered", "held", "--timeout", "0.001")
    assert code == 2
    assert "Yosys did not finish ports in 0.001 s" in output


@pytest.mark.parametrize("arguments", [[], ["--direct", "clk_ctl", "clk_data"]])
def test_usage_errors(arguments):
    code, output = case("settings", *arguments)
    assert code == 2
    assert "usage:" in output


# The receiver

@pytest.fixture(scope="module")
def receiver():
    netlist = BUILD / "purlin_rx.json"
    code, output = check("--rtl", ROOT / "rtl", "--top", "purlin_rx", "--write-netlist", netlist)
    assert code == 0, "the receiver did not synthesise"
    return netlist


def test_receiver_front_end_controls_are_registered(receiver):
    code, output = check("--netlist", receiver, "--top", "purlin_rx", "--registered", *FRONT_END)
    assert code == 0, "a front-end control of purlin_rx is not registered"


def test_receiver_crossings_match_the_flow_list(receiver):
    code, output = check("--netlist", receiver, "--top", "purlin_rx", "--crossings", FLOW_LIST)
    assert code == 0, f"purlin_rx has crossings that {FLOW_LIST.relative_to(ROOT)} does not list, or stale patterns"


def test_receiver_settings_cross_register_to_register(receiver):
    code, output = check("--netlist", receiver, "--top", "purlin_rx", "--direct", "clk125", "rclk250", *SETTINGS)
    assert code == 0, "a lane setting crosses from clk125 into rclk250 through logic"


def test_receiver_results_cross_register_to_register(receiver):
    code, output = check("--netlist", receiver, "--top", "purlin_rx", "--direct", "rclk250", "clk125", *RESULTS)
    assert code == 0, "a lane result crosses from rclk250 into clk125 through logic"
