import os

import pytest

from binbal import ctrl_flow

HERE = os.path.dirname(__file__)
FIGURES = ctrl_flow.STA_FIGURES


def read(*parts):
    with open(os.path.join(HERE, *parts)) as file:
        return file.read()


def corner(setup, hold):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold}


def test_timing_figures_are_read():
    figures = ctrl_flow.read_figures(read("cases", "ctrl_flow", "sta_fast.txt"), FIGURES)
    assert figures == {"setup_slack_ns": 6.4248, "hold_slack_ns": 0.1575, "cells": 50,
                       "cell_area_um2": 765.7, "core_area_um2": 3890.1}


def test_negative_slack_is_kept():
    figures = ctrl_flow.read_figures("setup_slack_ns = -0.0312", ["setup_slack_ns"])
    assert figures["setup_slack_ns"] == -0.0312


@pytest.mark.parametrize("text", [
    "",
    "hold_slack_ns = 0.2",
    "setup_slack_ns = INF",
    "setup_slack_ns = ",
    "setup_slack_ns = 1.0000\nsetup_slack_ns = 2.0000",
    "setup_slack_ns = 1e+30",
    "setup_slack_ns = nan",
])
def test_missing_garbled_or_untimed_slack_fails(text):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_figures(text, ["setup_slack_ns"])


def test_worst_slack_when_slow_is_worse():
    worst = ctrl_flow.worst_slacks({"slow": corner(1.5, 0.4), "fast": corner(2.5, 0.6)})
    assert worst == {"setup_slack_ns": (1.5, "slow"), "hold_slack_ns": (0.4, "slow")}


def test_worst_slack_when_fast_is_worse():
    worst = ctrl_flow.worst_slacks({"slow": corner(2.5, 0.6), "fast": corner(1.5, -0.1)})
    assert worst == {"setup_slack_ns": (1.5, "fast"), "hold_slack_ns": (-0.1, "fast")}


def test_worst_slack_mixes_corners():
    worst = ctrl_flow.worst_slacks({"slow": corner(5.87, 0.37), "fast": corner(6.42, 0.16)})
    assert worst == {"setup_slack_ns": (5.87, "slow"), "hold_slack_ns": (0.16, "fast")}


def test_no_corner_fails():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slacks({})


def test_router_report_with_violations():
    report = read("fixtures", "ctrl_flow", "route_drc_iter0.rpt")
    log = "[INFO DRT-0199]   Number of violations = 24.\n"
    assert ctrl_flow.route_violations(report, log) == 24


def test_clean_route_has_an_empty_report():
    log = ("[INFO DRT-0199]   Number of violations = 22.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert ctrl_flow.route_violations("", log) == 0


def test_last_router_run_counts():
    report = read("fixtures", "ctrl_flow", "route_drc_iter0.rpt")
    log = ("[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO DRT-0199]   Number of violations = 24.\n")
    assert ctrl_flow.route_violations(report, log) == 24


@pytest.mark.parametrize("report, log", [
    (None, "[INFO DRT-0199]   Number of violations = 0."),
    ("", None),
    ("", "detailed_route finished"),
    ("", "[INFO DRT-0199]   Number of violations = 3."),
    ("violation type: Short\n", "[INFO DRT-0199]   Number of violations = 0."),
])
def test_missing_or_disagreeing_router_output_fails(report, log):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_violations(report, log)


ANTENNA_LOG = ("[INFO GRT-0012] Found 0 antenna violations.\n"
               "[INFO ANT-0002] Found {} net violations.\n"
               "[INFO ANT-0001] Found 0 pin violations.\n")


def test_antenna_report_with_violations():
    report = read("fixtures", "ctrl_flow", "drt_antennas_3nets.rpt")
    assert ctrl_flow.antenna_violations(report, ANTENNA_LOG.format(3)) == 3


def test_clean_antenna_check_has_an_empty_report():
    assert ctrl_flow.antenna_violations("", ANTENNA_LOG.format(0)) == 0


def test_last_antenna_check_counts():
    report = read("fixtures", "ctrl_flow", "drt_antennas_3nets.rpt")
    log = ANTENNA_LOG.format(0) + ANTENNA_LOG.format(3)
    assert ctrl_flow.antenna_violations(report, log) == 3
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.antenna_violations(report, ANTENNA_LOG.format(3) + ANTENNA_LOG.format(0))


@pytest.mark.parametrize("report, log", [
    (None, ANTENNA_LOG.format(0)),
    ("", None),
    ("", "[INFO DRT-0199]   Number of violations = 0."),
    ("", "[INFO ANT-0002] Found some net violations."),
    ("", ANTENNA_LOG.format(2)),
    ("Net: _01_\n  Pin:   _26_/A (sg13g2_inv_1)\n", ANTENNA_LOG.format(0)),
])
def test_missing_or_disagreeing_antenna_output_fails(report, log):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.antenna_violations(report, log)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ctrl_flow.main(["--work", str(tmp_path / "work")]) == 1


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert ctrl_flow.main(["--work", str(tmp_path / "work")]) == 1
