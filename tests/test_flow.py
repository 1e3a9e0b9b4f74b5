import shutil
from pathlib import Path

import pytest

from gaylux import flowreport

CASES = Path(__file__).parent / "cases"


def tree(tmp_path, slow="flow_sta_slow_known.rpt", fast="flow_sta_fast_known.rpt", slow_hot="flow_sta_slow_hot_known.rpt",
         fast_hot="flow_sta_fast_hot_known.rpt", finish="flow_metrics_finish.json", drc="flow_drc_four.rpt",
         netlist="flow_final_netlist.v"):
    """A flow's report, log and result folders, from the excerpts."""
    reports, logs, results = (tmp_path / name for name in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir()
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_finish_known.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / slow, reports / "flow_sta_ss_n40C_1v60.rpt")
    shutil.copy(CASES / slow_hot, reports / "flow_sta_ss_100C_1v60.rpt")
    shutil.copy(CASES / fast, reports / "flow_sta_ff_n40C_1v95.rpt")
    shutil.copy(CASES / fast_hot, reports / "flow_sta_ff_100C_1v95.rpt")
    shutil.copy(CASES / "flow_metrics_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / finish, logs / "6_report.json")
    shutil.copy(CASES / netlist, results / "6_final.v")
    return reports, logs, results


# per-corner worst slacks

def test_worst_slacks_known_answer():
    assert flowreport.worst_slacks(CASES / "flow_sta_slow_known.rpt") == (pytest.approx(-0.0412), pytest.approx(0.3871))
    assert flowreport.worst_slacks(CASES / "flow_sta_fast_known.rpt") == (pytest.approx(1.9034), pytest.approx(0.0627))


@pytest.mark.parametrize("name", ["flow_sta_nosection.rpt", "flow_sta_nohold.rpt", "flow_sta_garbled.rpt",
                                  "flow_sta_infinite.rpt", "flow_sta_missing.rpt"])
def test_worst_slacks_bad_reports_raise(name):
    with pytest.raises(flowreport.ReportError):
        flowreport.worst_slacks(CASES / name)


# the 400 Mb/s clock's sections beside the 4 ns ones

def test_fast_clock_slacks_known_answer():
    section = flowreport.SECTION_400MBPS
    assert flowreport.worst_slacks(CASES / "flow_sta_slow_known.rpt", section) == (pytest.approx(-1.5412),
                                                                                  pytest.approx(0.3871))
    assert flowreport.worst_slacks(CASES / "flow_sta_fast_hot_known.rpt", section) == (pytest.approx(0.6000),
                                                                                      pytest.approx(0.0950))
    assert flowreport.worst_slacks(CASES / "flow_sta_2p5ns_only.rpt", section)[0] == pytest.approx(-1.5412)


def test_fast_clock_section_missing_raises():
    with pytest.raises(flowreport.ReportError, match="no section 'report_worst_slack at 2.5 ns'"):
        flowreport.worst_slacks(CASES / "flow_sta_4ns_only.rpt", flowreport.SECTION_400MBPS)


def test_slow_clock_is_not_read_from_the_fast_clock_section():
    with pytest.raises(flowreport.ReportError, match="no section 'report_worst_slack'"):
        flowreport.worst_slacks(CASES / "flow_sta_2p5ns_only.rpt")


@pytest.mark.parametrize("change", [{"slow": "flow_sta_4ns_only.rpt"}, {"fast_hot": "flow_sta_4ns_only.rpt"},
                                    {"slow_hot": "flow_sta_2p5ns_only.rpt"}])
def test_figures_need_both_clocks(tmp_path, change):
    with pytest.raises(flowreport.ReportError, match="no section"):
        flowreport.figures(*tree(tmp_path, **change))


def test_combined_is_checked_at_the_fast_clock(tmp_path):
    # the flow's own figure is at 2.5 ns, so a combined slack that only the 4 ns replay matches fails
    reports, logs, results = tree(tmp_path)
    text = (logs / "6_report.json").read_text().replace("-1.5431", "-0.0431")
    (logs / "6_report.json").write_text(text)
    with pytest.raises(flowreport.ReportError, match="setup"):
        flowreport.figures(reports, logs, results)


def test_flow_combined_section_has_no_hold():
    # the flow's own report_worst_slack gives setup only, so it cannot stand in for a corner's report
    with pytest.raises(flowreport.ReportError, match="worst slack min"):
        flowreport.worst_slacks(CASES / "flow_finish_known.rpt")


# violations

def test_drc_entries_counted():
    assert flowreport.drc_count(CASES / "flow_drc_four.rpt") == 4
    assert flowreport.drc_count(CASES / "flow_drc_empty.rpt") == 0


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_missing.rpt"])
def test_drc_bad_reports_raise(name):
    with pytest.raises(flowreport.ReportError):
        flowreport.drc_count(CASES / name)


def test_drv_counts_known_answer():
    assert flowreport.drv_counts(CASES / "flow_finish_known.rpt") == {
        "max_slew_violation_count": 2, "max_fanout_violation_count": 0, "max_cap_violation_count": 1}


@pytest.mark.parametrize("name", ["flow_finish_nocap.rpt", "flow_finish_garbled.rpt"])
def test_drv_bad_reports_raise(name):
    with pytest.raises(flowreport.ReportError):
        flowreport.drv_counts(CASES / name)


# metrics

def test_metric_read_and_garbled():
    data = flowreport.metrics(CASES / "flow_metrics_finish.json")
    assert flowreport.metric(data, "finish__timing__setup__ws", "case") == pytest.approx(-1.5431)
    garbled = flowreport.metrics(CASES / "flow_metrics_garbled.json")
    with pytest.raises(flowreport.ReportError):
        flowreport.metric(garbled, "finish__timing__setup__ws", "case")
    with pytest.raises(flowreport.ReportError):
        flowreport.metric(data, "finish__timing__absent", "case")
    with pytest.raises(flowreport.ReportError):
        flowreport.metrics(CASES / "flow_drc_four.rpt")


# the worst corner against the flow's combined figure, in both orders

@pytest.mark.parametrize("per_corner", [{"slow": (0.30, 0.50), "fast": (0.90, 0.12)},
                                        {"slow": (0.90, 0.12), "fast": (0.30, 0.50)}])
def test_combined_is_worst_of_corners(per_corner):
    flowreport.check_combined(per_corner, 0.30, 0.12)
    with pytest.raises(flowreport.ReportError, match="setup"):
        flowreport.check_combined(per_corner, 0.90, 0.12)
    with pytest.raises(flowreport.ReportError, match="hold"):
        flowreport.check_combined(per_corner, 0.30, 0.50)


def test_combined_negative_within_tolerance():
    flowreport.check_combined({"slow": (-0.0412, 0.3871), "fast": (1.9034, 0.0627)}, -0.0431, 0.0611)
    with pytest.raises(flowreport.ReportError):
        flowreport.check_combined({"slow": (-0.0412, 0.3871), "fast": (1.9034, 0.0627)}, 0.0412, 0.0611)


# all figures from one flow's folders

def test_figures_known_answer(tmp_path):
    found = flowreport.figures(*tree(tmp_path))
    assert found == {
        "violations": 4 + 3 + 2 + 0 + 1,
        "setup_slack_slow_ns": pytest.approx(-0.0412),
        "hold_slack_slow_ns": pytest.approx(0.3871),
        "setup_slack_fast_ns": pytest.approx(1.9034),
        "hold_slack_fast_ns": pytest.approx(0.0627),
        "setup_slack_ss_n40C_1v60_ns": pytest.approx(-0.0412),
        "hold_slack_ss_n40C_1v60_ns": pytest.approx(0.3871),
        "setup_slack_ss_100C_1v60_ns": pytest.approx(0.2500),
        "hold_slack_ss_100C_1v60_ns": pytest.approx(0.4500),
        "setup_slack_ff_n40C_1v95_ns": pytest.approx(1.9034),
        "hold_slack_ff_n40C_1v95_ns": pytest.approx(0.0627),
        "setup_slack_ff_100C_1v95_ns": pytest.approx(2.1000),
        "hold_slack_ff_100C_1v95_ns": pytest.approx(0.0950),
        "setup_slack_slow_400mbps_ns": pytest.approx(-1.5412),
        "setup_slack_fast_400mbps_ns": pytest.approx(0.4034),
        "setup_slack_ss_n40C_1v60_400mbps_ns": pytest.approx(-1.5412),
        "setup_slack_ss_100C_1v60_400mbps_ns": pytest.approx(-1.2500),
        "setup_slack_ff_n40C_1v95_400mbps_ns": pytest.approx(0.4034),
        "setup_slack_ff_100C_1v95_400mbps_ns": pytest.approx(0.6000),
        "area_um2": pytest.approx(1254.95),
        "cells": 151,
    }


# each corner's worst over its two libraries, in both orders

@pytest.mark.parametrize("swap", [False, True])
def test_corner_slacks_take_the_worse_library(swap):
    cold, hot = (-0.10, 0.40), (0.20, 0.30)
    if swap:
        cold, hot = hot, cold
    libraries = {"slow": ("cold", "hot")}
    assert flowreport.corner_slacks({"cold": cold, "hot": hot}, libraries) == {"slow": (pytest.approx(-0.10),
                                                                                       pytest.approx(0.30))}


def test_corner_slacks_fail_without_a_library():
    with pytest.raises(flowreport.ReportError, match="hot"):
        flowreport.corner_slacks({"cold": (0.1, 0.1)}, {"slow": ("cold", "hot")})


def test_figures_take_the_hot_library_when_it_is_worse(tmp_path):
    found = flowreport.figures(*tree(tmp_path, slow_hot="flow_sta_slow_known.rpt", fast_hot="flow_sta_fast_known.rpt",
                                     slow="flow_sta_slow_known.rpt", fast="flow_sta_fast_known.rpt"))
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.0412)


def test_figures_follow_the_corner_files(tmp_path):
    found = flowreport.figures(*tree(tmp_path, slow="flow_sta_fast_known.rpt", fast="flow_sta_slow_known.rpt",
                                     slow_hot="flow_sta_fast_hot_known.rpt", fast_hot="flow_sta_slow_hot_known.rpt"))
    assert found["setup_slack_slow_ns"] == pytest.approx(1.9034)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.3871)


@pytest.mark.parametrize("change", [{"finish": "flow_metrics_nohold.json"}, {"finish": "flow_metrics_garbled.json"},
                                    {"slow": "flow_sta_nosection.rpt"}, {"fast": "flow_sta_garbled.rpt"},
                                    {"drc": "flow_drc_garbled.rpt"}, {"netlist": "flow_drc_empty.rpt"}])
def test_figures_fail_on_a_bad_report(tmp_path, change):
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(*tree(tmp_path, **change))


def test_figures_fail_on_a_missing_report(tmp_path):
    reports, logs, results = tree(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flowreport.ReportError, match="no such report"):
        flowreport.figures(reports, logs, results)
