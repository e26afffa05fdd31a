"""Receiver control logic tests: offset loop, deskew training, repair map, rescale, clock detector, top, reset test"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
RESET_TEST = ROOT / "benches" / "reset_test.py"
ERRORS = re.compile(r"^(tb_\w+): errors = (\d+)$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def report(message):
    print(f"test_rtl_control: {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


def run(command, cwd=ROOT):
    report("run " + " ".join(str(part) for part in command))
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)


def copy_rtl(folder):
    """Copy the design and its benches into folder and return the copy."""
    copy = folder / "rtl"
    shutil.copytree(RTL, copy)
    return copy


def patch(rtl, module, old, new):
    """Plant a bug in the copy of one module."""
    path = rtl / module
    text = path.read_text()
    assert old in text, f"{module} no longer holds the line the planted bug replaces"
    path.write_text(text.replace(old, new, 1))


def bench_errors(bench, modules, folder, rtl=RTL):
    """Compile and run one bench and return its error count."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{bench}.vvp"
    result = run([tool("iverilog"), "-g2012", "-I", rtl, "-s", bench, "-o", output, rtl / "tb" / f"{bench}.sv"]
                 + [rtl / module for module in modules])
    assert result.returncode == 0, result.stdout + result.stderr
    result = run([tool("vvp"), "-n", output])
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = ERRORS.search(result.stdout)
    assert found and found.group(1) == bench, f"{bench} did not report its error count"
    report(f"{bench}: errors = {found.group(2)}")
    return int(found.group(2))


def all_modules(rtl=RTL):
    return [path.name for path in sorted(rtl.glob("*.sv"))]


# Offset loop

OFFSET = ["tb/offset_slice.sv", "rx_offset_loop.sv", "rx_offset_lane.sv"]


def test_offset_loop(tmp_path):
    assert bench_errors("tb_offset_loop", OFFSET, tmp_path) == 0


def test_offset_loop_bench_catches_a_reversed_step(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_offset_lane.sv", "even_up || odd_up};", "even_down || odd_down};")
    assert bench_errors("tb_offset_loop", OFFSET, tmp_path, rtl) > 0


def test_offset_loop_bench_catches_a_late_opposite_flag(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_offset_lane.sv", "(even_up && odd_down) || (even_down && odd_up)", "1'b0")
    assert bench_errors("tb_offset_loop", OFFSET, tmp_path, rtl) > 0


def test_offset_bench_catches_an_early_swap(tmp_path):
    # Raise swap while the straight window still counts
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_offset_loop.sv", "parameter int SWAP_CYCLES = 8", "parameter int SWAP_CYCLES = 4")
    assert bench_errors("tb_offset_loop", OFFSET, tmp_path, rtl) > 0


# Deskew training

DESKEW = ["tb/deskew_slice.sv", "rx_deskew_train.sv", "rx_deskew_lane.sv"]


def test_deskew_train(tmp_path):
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path) == 0


def test_deskew_bench_catches_a_run_at_the_bottom(tmp_path):
    # Take a run from code 0 as complete both where the lane keeps its ends and where it flags it
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_lane.sv", "if (closes_kept || (!run_bottom && !have_complete)) begin",
          "if (closes_kept || !have_complete) begin")
    patch(rtl, "rx_deskew_lane.sv", "complete_if_fail = have_complete || (in_run && !run_bottom) || closes_kept;",
          "complete_if_fail = have_complete || in_run || closes_kept;")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_a_missing_status_bit(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_lane.sv", "no_complete_run <= 1'b1;\n            last_adjacent   <= longest_adjacent;",
          "no_complete_run <= 1'b0;\n            last_adjacent   <= longest_adjacent;")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_a_hidden_fail_band(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_lane.sv", "pass_fine     ? target + 7'd1 :", "pass_fine     ? target + 7'd2 :")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_a_band_hidden_under_a_bottom_run(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_lane.sv", "trying_lower <= have_bottom &&", "trying_lower <= 1'b0 &&")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_a_sweep_that_outlives_an_abort(tmp_path):
    # Ignore abort in the controller's state and in every step it gives the lanes
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_train.sv", "      if (abort) begin", "      if (1'b0) begin")
    patch(rtl, "rx_deskew_train.sv", "assign running        = !abort && !start;", "assign running        = !start;")
    patch(rtl, "rx_deskew_train.sv", "assign lane_abort     = abort;", "assign lane_abort     = 1'b0;")
    patch(rtl, "rx_deskew_train.sv", "assign lane_start     = !abort && start;", "assign lane_start     = start;")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_a_skipped_high_refinement(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_lane.sv", "complete_adjacent <= single;", "complete_adjacent <= 1'b1;")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_a_retrain_that_forgets_the_eye(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_lane.sv", "have_keep       <= !skip && !no_run;", "have_keep       <= 1'b0;")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_a_choice_under_a_reading_in_flight(tmp_path):
    rtl = copy_rtl(tmp_path)
    # Request at every record and choose at once once every lane has stopped
    patch(rtl, "rx_deskew_train.sv", "(sweep_record && !(&lane_finishing))", "sweep_record")
    patch(rtl, "rx_deskew_train.sv", "if (meas_ack && &lane_finishing) begin", "if (1'b0) begin")
    patch(rtl, "rx_deskew_train.sv", "SWEEP_DRAIN: if (meas_ack) state <= CHOOSE;", "SWEEP_DRAIN: state <= CHOOSE;")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


def test_deskew_bench_catches_enables_that_never_step_down(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_deskew_lane.sv", "(enable & {127{!step_down}})", "enable")
    assert bench_errors("tb_deskew_train", DESKEW, tmp_path, rtl) > 0


# Repair map

def test_repair(tmp_path):
    assert bench_errors("tb_repair", ["rx_repair.sv"], tmp_path) == 0


@pytest.mark.parametrize("old, new", [
    ("good_below_2[p] < COUNT_BITS'(LOGICAL)", "good_below_2[p] <= COUNT_BITS'(LOGICAL)"),
    ("if (q / GROUP == p / GROUP && q < p)", "if (q / GROUP == p / GROUP && q <= p)"),
])
def test_repair_bench_catches_a_wrong_count(tmp_path, old, new):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_repair.sv", old, new)
    assert bench_errors("tb_repair", ["rx_repair.sv"], tmp_path, rtl) > 0


def test_repair_bench_catches_an_unfilled_entry_on_lane_zero(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_repair.sv", "map_2[5*k +: 5] = filled ? entry : UNFILLED;", "map_2[5*k +: 5] = entry;")
    assert bench_errors("tb_repair", ["rx_repair.sv"], tmp_path, rtl) > 0


# Rescale

def test_rescale(tmp_path):
    assert bench_errors("tb_rescale", ["rx_rescale.sv"], tmp_path) == 0


@pytest.mark.parametrize("old, new", [
    ("multiplier   <= span_now[7] ? 8'(-span_now) : 8'(span_now);",
     "multiplier   <= span_trained[7] ? 8'(-span_trained) : 8'(span_trained);"),
    ("multiplicand <= {multiplicand[14:0], 1'b0};", "multiplicand <= multiplicand;"),
    ("quotient  <= magnitude + 16'(span_trained >>> 1);", "quotient  <= magnitude;"),
])
def test_rescale_bench_catches_a_wrong_formula(tmp_path, old, new):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_rescale.sv", old, new)
    assert bench_errors("tb_rescale", ["rx_rescale.sv"], tmp_path, rtl) > 0


# Replica lock

REPLICA = ["rx_replica_track.sv", "rx_rescale.sv"]


def test_replica_track(tmp_path):
    assert bench_errors("tb_replica_track", REPLICA, tmp_path) == 0


@pytest.mark.parametrize("old, new", [
    ("parameter int LOW_CODE      = 15", "parameter int LOW_CODE      = 1"),
    ("parameter int VOTES         = 16", "parameter int VOTES         = 1"),
    ("                  r        <= scan_code;", "                  r        <= replica_code;"),
])
def test_replica_bench_catches_a_wrong_lock_or_dither(tmp_path, old, new):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_replica_track.sv", old, new)
    assert bench_errors("tb_replica_track", REPLICA, tmp_path, rtl) > 0


def test_replica_bench_catches_enables_that_never_step_down(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_replica_track.sv", "line_enable    <= {1'b0, line_enable[126:1]};", "line_enable    <= line_enable;")
    assert bench_errors("tb_replica_track", REPLICA, tmp_path, rtl) > 0


# Clock detector

def test_clock_detect(tmp_path):
    assert bench_errors("tb_clock_detect", ["rx_clock_detect.sv", "rx_sync2.sv"], tmp_path) == 0


def test_clock_detect_bench_catches_a_short_dead_count(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_clock_detect.sv", "DEAD_CYCLES  = 256", "DEAD_CYCLES  = 128")
    assert bench_errors("tb_clock_detect", ["rx_clock_detect.sv", "rx_sync2.sv"], tmp_path, rtl) > 0


def test_receiver_top_with_a_dead_clock(tmp_path):
    assert bench_errors("tb_rx_dead_clock", all_modules(), tmp_path) == 0


# Lint

def test_receiver_top_lints_clean():
    result = run([tool("verilator"), "--lint-only", "-Wall", "-y", RTL, "--top-module", "purlin_rx",
                  RTL / "purlin_rx.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr


# Reset test

def reset_test(rtl):
    result = run([sys.executable, RESET_TEST, "--rtl", rtl, "--seed", "7"])
    print(result.stdout)
    return result


def test_reset_test_leaves_no_unknown_output():
    result = reset_test(RTL)
    assert result.returncode == 0, result.stderr
    found = UNKNOWN.search(result.stdout)
    assert found, "the reset test printed no count"
    assert int(found.group(1)) == 0


def test_reset_test_catches_an_uninitialised_register(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_replica_track.sv", "      replica_code    <= '0;\n", "")
    result = reset_test(rtl)
    assert result.returncode == 0, result.stderr
    found = UNKNOWN.search(result.stdout)
    assert found, "the reset test printed no count"
    assert int(found.group(1)) >= 7


def test_reset_test_fails_without_a_top(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "purlin_tx.sv").unlink()
    result = reset_test(rtl)
    assert result.returncode != 0
    assert "missing purlin_tx.sv" in result.stderr


def test_reset_test_fails_on_a_compile_error(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl, "rx_sync2.sv", "endmodule", "")
    result = reset_test(rtl)
    assert result.returncode != 0
    assert "compile failed" in result.stderr
