"""Report readers of the logic hardening bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402


def report(message):
    print(f"test_flow: {message}", flush=True)


def case(name):
    return (CASES / name).read_text()


# Known reports

def test_route_violations_known():
    report("reading the last violation count of a finished detailed route")
    assert flow_bench.route_violations(case("route_clean.log")) == 0
    assert flow_bench.route_violations(case("route_left.log")) == 3


def test_worst_slack_known():
    report("reading setup and hold worst slack in the session's time unit")
    unit = flow_bench.time_unit_ns(case("units.rpt"))
    assert unit == 1.0
    assert flow_bench.worst_slack(case("setup_worst.rpt"), unit) == pytest.approx(0.412)
    assert flow_bench.worst_slack(case("hold_worst.rpt"), unit) == pytest.approx(-0.037)
    assert flow_bench.worst_slack(case("setup_worst.rpt"), 1e-3) == pytest.approx(0.000412)


def test_time_unit_in_ps():
    report("scaling a picosecond time unit to ns")
    assert flow_bench.time_unit_ns(" time 1ps\n capacitance 1fF\n") == pytest.approx(1e-3)


def test_derate_known():
    report("reading the derate that the timing session wrote back")
    assert flow_bench.derate_percent(case("constraints.sdc")) == pytest.approx(5.0)
    assert flow_bench.derate_percent(case("constraints_uneven.sdc")) == pytest.approx(3.0)


def test_cells_and_area_known():
    report("reading the final cells and their area without fill, tap and antenna cells")
    cells, area = flow_bench.cell_usage(case("final_report.log"))
    assert cells == 26539 - 9120 - 4730 - 12
    assert area == pytest.approx(159418.81 - 39410.21 - 5918.18 - 30.03)


def test_crossing_summary_known():
    report("reading the crossing summary")
    assert flow_bench.unlisted_crossings("listed   a -> b x\ncrossings: 1224 starts, 0 unlisted\n") == 0
    assert flow_bench.unlisted_crossings("UNLISTED a -> b x\ncrossings: 1224 starts, 4 unlisted\n") == 4


def test_liberty_summary_known():
    report("reading the count of instances without a Liberty cell")
    assert flow_bench.unbound_instances("liberty: 8620 instances, 0 without a Liberty cell\n") == 0
    text = ("unbound g_lane[0].u_slice rx_lane_slice\nunbound g_lane[1].u_slice rx_lane_slice\n"
            "liberty: 8620 instances, 2 without a Liberty cell\n")
    assert flow_bench.unbound_instances(text) == 2


def test_block_views_found(tmp_path):
    report("finding a block's slow and fast views, and failing on a missing one")
    block = flow_bench.Design("rx_lane_slice", tmp_path, parent="purlin_rx")
    top = flow_bench.Design("purlin_rx", tmp_path, blocks=[block])
    assert block.results == tmp_path / "purlin_rx/results/sky130hd/purlin_rx_rx_lane_slice/base"
    block.results.mkdir(parents=True)
    (block.results / "rx_lane_slice_slow.lib").write_text("library (rx_lane_slice_slow) {}\n")
    assert top.block_views("slow") == [block.results / "rx_lane_slice_slow.lib"]
    with pytest.raises(flow_bench.FlowError, match="missing fast view of block rx_lane_slice"):
        top.block_views("fast")


# Worst value

@pytest.mark.parametrize("values, expected", [
    ([0.31, -0.02], -0.02),
    ([-0.02, 0.31], -0.02),
    ([0.5, 0.2, 0.9, 0.4], 0.2),
    ([0.4, 0.9, 0.2, 0.5], 0.2),
])
def test_worst_picks_least(values, expected):
    report(f"worst of {values}")
    assert flow_bench.worst(values, "slack") == pytest.approx(expected)


def test_worst_of_nothing_fails():
    report("worst of no value")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst([], "slack")


def test_worst_slack_over_reports_in_both_orders(tmp_path):
    report("worst setup slack over two reports in both orders")
    better = "worst slack max 0.250\n"
    worse = "worst slack max -0.105\n"
    for first, second in ((better, worse), (worse, better)):
        values = [flow_bench.worst_slack(first), flow_bench.worst_slack(second)]
        assert flow_bench.worst(values, "setup slack") == pytest.approx(-0.105)


# Missing and garbled reports

def test_missing_report_fails(tmp_path):
    report("a missing report")
    with pytest.raises(flow_bench.FlowError, match="missing report"):
        flow_bench.read_report(tmp_path / "setup_worst.rpt")


@pytest.mark.parametrize("reader, text", [
    (flow_bench.route_violations, ""),
    (flow_bench.route_violations, "[INFO DRT-0198] Complete detail routing.\n"),
    (flow_bench.worst_slack, ""),
    (flow_bench.worst_slack, "worst slack max\n"),
    (flow_bench.worst_slack, "worst slack max abc\n"),
    (flow_bench.worst_slack, "worst slack max INF\n"),
    (flow_bench.worst_slack, "worst slack max 0.1\nworst slack max 0.2\n"),
    (flow_bench.time_unit_ns, " capacitance 1pF\n"),
    (flow_bench.derate_percent, "set_timing_derate -early 0.95\n"),
    (flow_bench.derate_percent, "set_timing_derate -late x\nset_timing_derate -early 0.95\n"),
    (flow_bench.derate_percent, "create_clock -period 8 [get_ports clk]\n"),
    (flow_bench.cell_usage, "Cell type report:  Count  Area\n  Buffer  10  30.0\n"),
    (flow_bench.cell_usage, "Cell type report:  Count  Area\n  Fill cell  10  30.0\n  Total  10  30.0\n"),
    (flow_bench.cell_usage, "nothing here\n"),
    (flow_bench.unlisted_crossings, "listed   a -> b x\n"),
    (flow_bench.unlisted_crossings, "crossings: 0 starts, 0 unlisted\n"),
    (flow_bench.unbound_instances, "unbound g_lane[0].u_slice rx_lane_slice\n"),
    (flow_bench.unbound_instances, "liberty: 0 instances, 0 without a Liberty cell\n"),
    (flow_bench.unbound_instances, "liberty: 10 instances, 0 without a Liberty cell\n" * 2),
], ids=["route empty", "route no count", "slack empty", "slack no value", "slack word", "slack infinite",
        "slack twice", "no time unit", "early only", "derate word", "no derate", "cells no total",
        "cells only fill", "cells no report", "crossings no summary", "crossings none found",
        "liberty no summary", "liberty none checked", "liberty twice"])
def test_garbled_report_fails(reader, text):
    report(f"a garbled report for {reader.__name__}")
    with pytest.raises(flow_bench.FlowError):
        reader(text)


def test_unfinished_route_fails():
    report("a detailed route that never completed")
    with pytest.raises(flow_bench.FlowError, match="did not complete"):
        flow_bench.route_violations(case("route_unfinished.log"))


def test_one_sided_derate_fails():
    report("a session with only a late derate")
    with pytest.raises(flow_bench.FlowError, match="early and late"):
        flow_bench.derate_percent(case("constraints_late_only.sdc"))


def test_bench_fails_without_reports(tmp_path, capsys):
    report("the bench on an empty work folder")
    code = flow_bench.main(["--reuse", "--work", str(tmp_path)])
    assert code == 1
    assert "flow:" in capsys.readouterr().err
