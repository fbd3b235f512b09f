import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402
from figures import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def slack(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


def run(slow, fast):
    return figures.all_figures(slow, fast, case("route_clean.log"), "", case("typical.log"),
                               case("activity.log"), case("activity_bench.log"))


# known reports

def test_timing_of_the_slow_and_fast_reports():
    assert figures.timing(case("slow.log")) == (8.8604, 0.6035)
    assert figures.timing(case("fast.log")) == (9.5160, 0.1485)


def test_routing_counts_the_last_pass():
    assert figures.route_violations(case("route_clean.log"), "") == 0
    assert figures.route_violations(case("route_early.log"), case("route_early_drc.rpt")) == 42


def test_power_antennas_and_cells_of_the_typical_report():
    text = case("typical.log")
    assert figures.total_power(text) == pytest.approx(48.224e-6, rel=1e-6)
    assert figures.antenna_violations(text) == 0
    assert figures.standard_cells(text) == 1218 - 743 - 96


def test_power_from_the_vcd_and_its_groups():
    found = figures.activity_power(case("activity.log"))
    assert found["power_uw"] == pytest.approx(28.755, rel=1e-6)
    assert found["power_sequential_uw"] == pytest.approx(14.140, rel=1e-6)
    assert found["power_combinational_uw"] == pytest.approx(0.63613, rel=1e-6)
    assert found["power_clock_uw"] == pytest.approx(13.979, rel=1e-6)
    assert figures.vcd_annotation(case("activity.log")) == 1177


def test_activity_testbench_summary():
    assert figures.activity_bench(case("activity_bench.log")) == {
        "activity_window_us": 10000.0,
        "activity_events": 299,
        "activity_holds": 202,
    }


def test_whole_run_prints_every_figure(tmp_path, capsys):
    paths = {
        "slow": CASES / "slow.log",
        "fast": CASES / "fast.log",
        "route-log": CASES / "route_clean.log",
        "route-drc": tmp_path / "drc.rpt",
        "typical": CASES / "typical.log",
        "activity": CASES / "activity.log",
        "activity-bench": CASES / "activity_bench.log",
    }
    paths["route-drc"].write_text("")
    argv = [item for name, path in paths.items() for item in (f"--{name}", str(path))]
    assert figures.main(argv) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines == {
        "setup_slow_ns": "8.8604",
        "hold_slow_ns": "0.6035",
        "setup_fast_ns": "9.5160",
        "hold_fast_ns": "0.1485",
        "worst_slack_ns": "0.1485",
        "route_drc": "0",
        "antenna_nets": "0",
        "violations": "0",
        "power_uw": "28.7550",
        "power_sequential_uw": "14.1400",
        "power_combinational_uw": "0.6361",
        "power_clock_uw": "13.9790",
        "activity_window_us": "10000.0000",
        "activity_events": "299",
        "activity_holds": "202",
        "power_input_0p1_uw": "48.2240",
        "cells": "379",
    }


# worst of four, either way round

def test_worst_is_a_slow_setup_in_either_order():
    one = run(slack(-1.25, 0.40), slack(2.50, 0.30))
    other = run(slack(2.50, 0.30), slack(-1.25, 0.40))
    assert one["setup_slow_ns"] == -1.25 and one["hold_fast_ns"] == 0.30
    assert other["setup_fast_ns"] == -1.25 and other["hold_slow_ns"] == 0.30
    assert one["worst_slack_ns"] == other["worst_slack_ns"] == -1.25


def test_worst_is_a_fast_hold_in_either_order():
    one = run(slack(3.0, 0.20), slack(4.0, -0.05))
    other = run(slack(4.0, -0.05), slack(3.0, 0.20))
    assert one["worst_slack_ns"] == other["worst_slack_ns"] == -0.05


def test_violations_add_routing_and_antennas():
    typical = case("typical.log").replace("Found 0 net", "Found 3 net").replace("Found 0 pin", "Found 4 pin")
    found = figures.all_figures(slack(1, 1), slack(1, 1), case("route_early.log"), case("route_early_drc.rpt"), typical,
                                case("activity.log"), case("activity_bench.log"))
    assert (found["route_drc"], found["antenna_nets"], found["violations"]) == (42, 3, 45)


# missing or garbled reports

def test_missing_file_fails_and_prints_no_figure(tmp_path, capsys):
    argv = ["--slow", str(tmp_path / "none.log"), "--fast", str(CASES / "fast.log"),
            "--route-log", str(CASES / "route_clean.log"), "--route-drc", str(tmp_path / "none.rpt"),
            "--typical", str(CASES / "typical.log"), "--activity", str(CASES / "activity.log"),
            "--activity-bench", str(CASES / "activity_bench.log")]
    assert figures.main(argv) == 1
    assert capsys.readouterr().out == ""


def test_missing_activity_report_fails(tmp_path, capsys):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    argv = ["--slow", str(CASES / "slow.log"), "--fast", str(CASES / "fast.log"),
            "--route-log", str(CASES / "route_clean.log"), "--route-drc", str(drc),
            "--typical", str(CASES / "typical.log"), "--activity", str(tmp_path / "activity.log"),
            "--activity-bench", str(CASES / "activity_bench.log")]
    assert figures.main(argv) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 8.8604\n",
    "worst slack max 8.86x\nworst slack min 0.6\n",
    "worst slack max nan\nworst slack min 0.6\n",
    slack(8.8, 0.6) + slack(8.8, 0.6),
    "Warning: There are 2 unconstrained endpoints.\n" + slack(8.8, 0.6),
])
def test_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        figures.timing(text)


def test_cut_timing_report_fails():
    text = case("slow.log")
    with pytest.raises(ReportError):
        figures.timing(text[: text.index("worst slack min")])


def test_routing_without_a_count_or_with_a_short_report_fails():
    with pytest.raises(ReportError):
        figures.route_violations("[INFO DRT-0180] Post processing.\n", "")
    with pytest.raises(ReportError):
        figures.route_violations(case("route_clean.log"), case("route_early_drc.rpt"))
    with pytest.raises(ReportError):
        figures.route_violations(case("route_early.log"), "")


def test_garbled_typical_report_fails():
    text = case("typical.log")
    with pytest.raises(ReportError):
        figures.total_power(text.replace("4.8224e-05", "9.6448e-05"))
    with pytest.raises(ReportError):
        figures.total_power(text.replace("Total                3.1613e-05", "Total"))
    with pytest.raises(ReportError):
        figures.standard_cells(text.replace("     80     302.79", "     8O     302.79"))
    with pytest.raises(ReportError):
        figures.standard_cells(text.replace("  Total                                  1218", "  Total  1219"))
    with pytest.raises(ReportError):
        figures.antenna_violations(text.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""))
    with pytest.raises(ReportError):
        figures.antenna_violations("")


# the read_vcd annotation: a wrong scope reads no pin, and openroad then reports the default activity

@pytest.mark.parametrize("old, new", [
    ("Annotated 1177 pin activities.\nvcd          1177\nunannotated     0\n",
     "Annotated 0 pin activities.\nunannotated  1177\n"),
    ("vcd          1177\nunannotated     0\n", "vcd          1170\nunannotated     7\n"),
    ("Annotated 1177", "Annotated 1170"),
    ("unannotated     0\n", "input          22\nunannotated     0\n"),
    ("Annotated 1177 pin activities.\n",
     "Annotated 1177 pin activities.\n[WARNING STA-1452] clock clk vcd period 200.00 differs from SDC clock period 100.00\n"),
    ("unannotated     0\n", ""),
])
def test_incomplete_vcd_annotation_fails(old, new):
    text = case("activity.log")
    assert old in text
    with pytest.raises(ReportError):
        figures.activity_power(text.replace(old, new))


def test_garbled_activity_power_fails():
    text = case("activity.log")
    for old, new in [
        ("1.4140e-05  49.2%", "2.8280e-05  49.2%"),
        ("Clock                9.1949e-06", "Sequential           9.1949e-06"),
        ("Combinational        2.4933e-07", "Combinational        2.4933e-O7"),
        ("Total                2.3401e-05", "Total"),
    ]:
        assert old in text
        with pytest.raises(ReportError):
            figures.activity_power(text.replace(old, new))
    with pytest.raises(ReportError):
        figures.activity_power(text[: text.index("Group ")])


@pytest.mark.parametrize("old, new", [
    ("holds = 202\n", ""),
    ("holds = 202", "holds = 0"),
    ("captured = 206", "captured = 201"),
    ("events = 299", "events = 2x9"),
    ("window_us = 10000.0", "window_us = 500.0"),
    ("holds = 202\n", "holds = 202\nholds = 202\n"),
])
def test_garbled_activity_testbench_log_fails(old, new):
    text = case("activity_bench.log")
    assert old in text
    with pytest.raises(ReportError):
        figures.activity_bench(text.replace(old, new))
