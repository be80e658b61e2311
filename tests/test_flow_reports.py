# Flow bench report reading
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_slow_corner_worse():
    print("slow corner worse in setup, fast in hold")
    figures = flow.read_slacks(read("finish_slow_worse.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.01234)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.0805)
    assert figures["setup_slack_ns"] == pytest.approx(0.01234)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0312)
    assert figures["hold_slack_ns"] == pytest.approx(0.0186)


def test_fast_corner_worse():
    print("fast corner worse in setup, slow in hold")
    figures = flow.read_slacks(read("finish_fast_worse.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.00987)
    assert figures["hold_slack_ns"] == pytest.approx(0.0174)


def test_negative_slack_kept():
    print("negative slack")
    figures = flow.read_slacks(read("finish_negative.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.04126)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0035)


def test_nanosecond_report():
    print("report in ns")
    figures = flow.read_slacks(read("finish_nanoseconds.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(12.34)


@pytest.mark.parametrize("name", [
    "finish_missing_section.rpt",
    "finish_garbled.rpt",
    "finish_overall_mismatch.rpt",
    "finish_empty_table.rpt",
])
def test_bad_report_fails(name):
    print(f"bad report {name}")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(read(name))


def test_no_units_fail():
    print("report without units")
    text = read("finish_slow_worse.rpt").replace(" time 1ps", " time 1fs")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


def test_clean_route():
    print("clean route")
    assert flow.read_violations(read("route_clean.log"), "") == 0


def test_violations_left():
    print("violations left after routing")
    assert flow.read_violations(read("route_left.log"), read("route_left_drc.rpt")) == 3


@pytest.mark.parametrize("log, drc", [
    ("route_left.log", ""),
    ("route_clean.log", "route_left_drc.rpt"),
    ("route_unfinished.log", ""),
    ("route_garbled.log", ""),
])
def test_bad_route_fails(log, drc):
    print(f"bad route reports {log} and {drc or 'an empty DRC report'}")
    with pytest.raises(flow.FlowError):
        flow.read_violations(read(log), read(drc) if drc else "")


def test_design_figures():
    print("cell count, area and utilisation")
    figures = flow.read_design(read("metrics_good.json"))
    assert figures == {"cells": 1612, "area_um2": pytest.approx(245.5), "utilisation_pct": pytest.approx(41.2)}


@pytest.mark.parametrize("text", [
    '{"finish__design__instance__count": 1612, "finish__design__instance__area": 245.5}',
    '{"finish__design__instance__count": "ERR", "finish__design__instance__area": 245.5, '
    '"finish__design__instance__utilization": 0.412}',
    '{"finish__design__instance__count": 1612,',
])
def test_bad_metrics_fail(text):
    print("bad metrics")
    with pytest.raises(flow.FlowError):
        flow.read_design(text)
