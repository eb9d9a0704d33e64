"""The flow bench's report parsing (benches/flow.py), on small reports with known answers.

tests/cases/flow/: sta_slow.rpt and sta_fast.rpt are the two corner sessions' reports (the
setup slack worst at slow, the hold slack worst at fast), sta_slow_ns.rpt the slow one in ns,
finish_power.rpt the flow's final report (worst slack and report_power at both corners),
route_drc.rpt and route.log a detailed router's report and log with three violations.
"""
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_corner_report():
    s = flow.corner_slacks(text("sta_slow.rpt"))
    assert s == {"setup": -12.5, "hold": 31.25, "fb_setup": -12.5}
    f = flow.corner_slacks(text("sta_fast.rpt"))
    assert f == {"setup": 250.0, "hold": 8.75, "fb_setup": 400.0}


def test_corner_report_in_ns_is_scaled_to_ps():
    s = flow.corner_slacks(text("sta_slow_ns.rpt"))
    assert s["setup"] == pytest.approx(-12.5)
    assert s["hold"] == pytest.approx(31.25)
    assert s["fb_setup"] == pytest.approx(-12.5)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_either_order(order):
    reports = {"slow": "sta_slow.rpt", "fast": "sta_fast.rpt"}
    per = {}
    for c in order:
        per[c] = flow.corner_slacks(text(reports[c]))
    assert flow.worst_of(per, "setup") == -12.5       # slow's
    assert flow.worst_of(per, "hold") == 8.75         # fast's
    # swap the reports' corners: the worst follows the value, not the name
    swapped = {"slow": per["fast"], "fast": per["slow"]}
    assert flow.worst_of(swapped, "setup") == -12.5
    assert flow.worst_of(swapped, "hold") == 8.75


def test_worst_of_needs_every_corner():
    with pytest.raises(flow.CannotRun):
        flow.worst_of({"slow": flow.corner_slacks(text("sta_slow.rpt"))}, "setup")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("worst slack max -12.50", "worst slack max INF"),      # nothing timed
    lambda t: t.replace("worst slack max -12.50", "worst slack max -12.5O"),   # garbled
    lambda t: t.replace("worst slack max -12.50\n", ""),                      # missing
    lambda t: t.replace("worst slack min 31.25", "worst slack max 31.25"),    # twice, no min
    lambda t: t.replace(" time 1ps\n", ""),                                   # no unit
    lambda t: t.replace("Path Group: clk_fb", "Path Group: clk_ref"),         # no fb path
    lambda t: t.replace("slack (VIOLATED)", "slack"),
    lambda t: "",
])
def test_corner_report_garbled_fails(edit):
    with pytest.raises(flow.CannotRun):
        flow.corner_slacks(edit(text("sta_slow.rpt")))


def test_route_violations():
    assert flow.route_violations(text("route_drc.rpt"), text("route.log")) == 3


def test_route_clean():
    log = text("route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations("", log) == 0


@pytest.mark.parametrize("drc, log", [
    ("route_drc.rpt", None),                                   # the log's count is missing
    (None, "route.log"),                                       # an empty report, a log with 3
    ("route_drc.rpt", "unfinished"),                           # the routing did not end
])
def test_route_report_and_log_must_agree(drc, log):
    d = text(drc) if drc else ""
    if log == "unfinished":
        g = text("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    else:
        g = text(log) if log else "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(flow.CannotRun):
        flow.route_violations(d, g)


def test_power():
    p = flow.flow_power(text("finish_power.rpt"))
    assert p["slow"] == pytest.approx(9.26e-4, rel=1e-6, abs=0)
    assert p["fast"] == pytest.approx(1.50e-3, rel=1e-6, abs=0)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("Corner: fast", "Corner: typ"),                       # a corner missing
    lambda t: t.replace("9.26e-04 100.0%", "9.2Xe-04 100.0%"),                # garbled Total
    lambda t: t.replace("9.26e-04 100.0%", "1.85e-03 100.0%"),                # does not add up
    lambda t: t.replace("Corner: fast\nGroup", "Corner: slow\nGroup"),          # slow twice
    lambda t: t.replace("finish report_power", "finish report_tns"),          # no section
    lambda t: "",
])
def test_power_garbled_fails(edit):
    with pytest.raises(flow.CannotRun):
        flow.flow_power(edit(text("finish_power.rpt")))


def test_flow_worst_slack():
    assert flow.flow_worst_slack(text("finish_power.rpt")) == -12.5
    with pytest.raises(flow.CannotRun):
        flow.flow_worst_slack(text("finish_power.rpt").replace("worst slack max", "worst"))


AREA_LOG = "[INFO DRT-0198] Complete detail routing.\nDesign area 765 um^2 52% utilization.\n"


def test_area():
    m = {"finish__design__core__area": 1472.03}
    assert flow.flow_area(m, AREA_LOG) == (1472.03, 765.0)


@pytest.mark.parametrize("metrics, log", [
    ({}, AREA_LOG),                                              # no core area
    ({"finish__design__core__area": "n/a"}, AREA_LOG),
    ({"finish__design__core__area": 1472.03}, ""),              # no design area
    ({"finish__design__core__area": 1472.03}, AREA_LOG.replace("765", "7.6S")),
    ({"finish__design__core__area": 736.0}, AREA_LOG),          # cells and core disagree
    ({"finish__design__core__area": 700.0}, AREA_LOG),          # cells larger than the core
])
def test_area_garbled_fails(metrics, log):
    with pytest.raises(flow.CannotRun):
        flow.flow_area(metrics, log)


def test_threads_follow_the_affinity(monkeypatch, tmp_path):
    # the cores this process may use, not the machine's count
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: {6, 7})
    monkeypatch.setattr(flow.os, "cpu_count", lambda: 8)
    assert flow.threads() == 2
    cmd = flow.make_cmd(tmp_path / "flow_home", tmp_path / "work")
    assert "NUM_CORES=2" in cmd
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: {3})
    assert "NUM_CORES=1" in flow.make_cmd(tmp_path / "flow_home", tmp_path / "work")


def test_threads_without_a_core_fail(monkeypatch):
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: set())
    with pytest.raises(flow.CannotRun):
        flow.threads()


STEP_LOG = ("Design area 711 um^2 32% utilization.\n"
            "Elapsed time: 0:30.18[h:]min:sec. CPU time: user 28.01 sys 0.81 (95%). "
            "Peak memory: 345516KB.\n")


def test_step_times():
    wall, cpu = flow.step_times("3_5_place_dp", STEP_LOG)
    assert round(wall * 100) == 3018 and round(cpu * 100) == 2882     # centiseconds, abs 0
    # minutes and hours count: 12:01.50 is 721.5 s, 1:02:03.00 is 3723 s
    assert flow.step_times("x", STEP_LOG.replace("0:30.18", "12:01.50"))[0] == 721.5
    assert flow.step_times("x", STEP_LOG.replace("0:30.18", "1:02:03.00"))[0] == 3723.0


@pytest.mark.parametrize("edit", [
    lambda t: "",                                                   # no closing line
    lambda t: t + t,                                                # two
    lambda t: t.replace("user 28.01", "user 28.O1"),                # garbled
    lambda t: t.replace("0:30.18[h:]", "[h:]"),                     # no wall time
])
def test_step_times_garbled_fails(edit):
    with pytest.raises(flow.CannotRun):
        flow.step_times("3_5_place_dp", edit(STEP_LOG))


def test_flow_times(tmp_path):
    (tmp_path / "1_synth.log").write_text(STEP_LOG.replace("0:30.18", "0:10.00"))
    (tmp_path / "3_5_place_dp.log").write_text(STEP_LOG)
    (tmp_path / "5_2_route.tmp.log").write_text("still running\n")      # not a finished step
    steps = flow.flow_times(tmp_path)
    assert [s[0] for s in steps] == ["1_synth", "3_5_place_dp"]
    assert sum(s[1] for s in steps) == pytest.approx(40.18, abs=1e-9)
    (tmp_path / "4_1_cts.log").write_text("crashed\n")
    with pytest.raises(flow.CannotRun):
        flow.flow_times(tmp_path)
    with pytest.raises(flow.CannotRun):
        flow.flow_times(tmp_path / "none")
