import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def timing_report(slow=(162.82, 47.09), fast=(293.47, 17.24), cells="4055", area="494.13"):
    return (f"corner slow setup_ps {slow[0]:.2f} hold_ps {slow[1]:.2f}\n"
            f"corner fast setup_ps {fast[0]:.2f} hold_ps {fast[1]:.2f}\n"
            f"cells {cells}\n"
            f"area_um2 {area}\n")


def route_log(*counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for count in counts:
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = ("violation type: Short\n"
             "\tsrcs: net12 net40\n"
             "\tbbox = ( 10.2, 4.05 ) - ( 10.25, 4.1 ) on Layer M2\n")
    return entry * count


# TIMING REPORT

def test_timing_report_gives_each_corner_in_picoseconds():
    corners, cells, area = flow.parse_timing(timing_report())
    assert corners == {"slow": (162.82, 47.09), "fast": (293.47, 17.24)}
    assert cells == 4055
    assert area == pytest.approx(494.13)


def test_negative_slack_keeps_its_sign():
    corners, _, _ = flow.parse_timing(timing_report(slow=(-231.5, 12.0), fast=(40.0, -3.25)))
    assert corners["slow"] == (-231.5, 12.0)
    assert corners["fast"] == (40.0, -3.25)


@pytest.mark.parametrize("slow, fast, corner", [
    ((-20.0, 5.0), (30.0, 8.0), "slow"),
    ((30.0, 8.0), (-20.0, 5.0), "fast"),
])
def test_worst_corner_is_found_in_either_order(slow, fast, corner):
    corners, _, _ = flow.parse_timing(timing_report(slow=slow, fast=fast))
    worst = min(corners, key=lambda name: corners[name][0])
    assert worst == corner
    assert corners[worst][0] == -20.0


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_ps 1.0 hold_ps 2.0\ncells 10\narea_um2 5.0\n",
    timing_report().replace("setup_ps 162.82", "setup_ps nan"),
    timing_report().replace("hold_ps 17.24", "hold_ps abc"),
    timing_report().replace("setup_ps 293.47", "setup_ps 1e+30"),
    timing_report().replace("hold_ps 47.09", "hold_ps -1e+30"),
    timing_report().replace("cells 4055\n", ""),
    timing_report().replace("area_um2 494.13", "area_um2"),
    timing_report().replace("cells 4055", "cells 0"),
    timing_report() + "corner slow setup_ps 1.00 hold_ps 1.00\n",
    timing_report() + "corner typical setup_ps 1.00 hold_ps 1.00\n",
    timing_report() + "worst slack 3.0\n",
    timing_report().replace("corner fast setup_ps", "corner fast setup"),
])
def test_garbled_or_missing_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


# ROUTE VIOLATIONS

def test_route_count_is_the_last_iteration():
    assert flow.parse_route(route_log(855, 62, 24, 3, 0), drc_report(0)) == 0
    assert flow.parse_route(route_log(0, 3), drc_report(3)) == 3


def test_route_count_must_agree_with_the_drc_report():
    with pytest.raises(flow.FlowError):
        flow.parse_route(route_log(855, 2), drc_report(0))
    with pytest.raises(flow.FlowError):
        flow.parse_route(route_log(0), drc_report(1))


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0194] Start detail routing.\n",
    route_log(855, 0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    route_log(0).replace("= 0.", "= none."),
])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(flow.FlowError):
        flow.parse_route(log, drc_report(0))


# FIGURES

@pytest.mark.parametrize("slow, fast", [
    ((-231.5, 47.09), (293.47, 17.24)),
    ((293.47, 17.24), (-231.5, 47.09)),
])
def test_figures_take_the_worst_corner_in_nanoseconds(slow, fast):
    corners = {"slow": slow, "fast": fast}
    lines = dict(flow.figures(corners, 4055, 494.13, 3))
    assert lines["setup_slack_ns"] == "-0.2315"
    assert lines["hold_slack_ns"] == "0.0172"
    assert lines["setup_slack_slow_ns"] == f"{slow[0] / 1000:.4f}"
    assert lines["hold_slack_fast_ns"] == f"{fast[1] / 1000:.4f}"
    assert lines["route_violations"] == "3"
    assert lines["cells"] == "4055"
