# ==============================================================================
# test_flow.py    Flow report parsing against typed report excerpts
# ==============================================================================
import json
import os

import pytest

from conftest import ROOT
from flow import ReportError, bridges, clock_and_derate, route_violations, stale, timing, worst_slack

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def swapped(report_text):
    """The same report with the slow and fast slack lines exchanged."""
    lines = report_text.splitlines()
    slow = [i for i, line in enumerate(lines) if line.startswith("slack slow")]
    fast = [i for i, line in enumerate(lines) if line.startswith("slack fast")]
    for i, j in zip(slow, fast):
        lines[i], lines[j] = (lines[j].replace("fast", "slow"), lines[i].replace("slow", "fast"))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ slack
def test_worst_slack_of_slow_and_fast_only():
    report = timing(text("flow_timing.txt"))
    assert worst_slack(report, "setup") == pytest.approx(0.21)
    assert worst_slack(report, "hold") == pytest.approx(0.12)


def test_worst_slack_in_both_orders():
    report = timing(swapped(text("flow_timing.txt")))
    assert report["slack"]["slow"]["hold"] == pytest.approx(0.12)
    assert worst_slack(report, "setup") == pytest.approx(0.21)
    assert worst_slack(report, "hold") == pytest.approx(0.12)


def test_missing_corner_fails():
    lines = [line for line in text("flow_timing.txt").splitlines() if "fast" not in line]
    with pytest.raises(ReportError):
        worst_slack(timing("\n".join(lines) + "\n"), "setup")


# ------------------------------------------------------------------ bridge delays
def test_bridge_delays():
    delays = bridges(timing(text("flow_timing.txt")), "slow")
    assert delays["tcq"] == pytest.approx(1.43e-9)
    assert delays["track_rise"] == pytest.approx(0.22e-9)
    assert delays["late_rise"] == pytest.approx(0.07e-9)
    assert delays["code_delay"] == pytest.approx(0.35e-9)
    assert delays["tramp"] == pytest.approx(0.5e-9)
    # earlier than the DAC enables: the least step
    assert delays["track_fall"] == delays["late_fall"] == delays["phase_delay"] == pytest.approx(1e-12)


def test_bridge_needs_every_edge():
    lines = [line for line in text("flow_timing.txt").splitlines() if "late rise" not in line]
    with pytest.raises(ReportError):
        bridges(timing("\n".join(lines) + "\n"), "slow")
    with pytest.raises(ReportError):
        bridges(timing(text("flow_timing.txt")), "fast")


# ------------------------------------------------------------------ garbled or incomplete reports
def test_garbled_timing_fails():
    with pytest.raises(ReportError):
        timing(text("flow_timing_garbled.txt"))


def test_truncated_timing_fails():
    report_text = text("flow_timing.txt").replace("checks end\n", "")
    with pytest.raises(ReportError):
        timing(report_text)


def test_check_setup_lines_are_kept():
    report_text = text("flow_timing.txt").replace(
        "checks end", "Warning: There is 1 unconstrained endpoint.\nchecks end")
    assert timing(report_text)["checks"] == ["Warning: There is 1 unconstrained endpoint."]


# ------------------------------------------------------------------ route and SDC
def test_route_violations():
    assert route_violations(text("flow_route.json")) == 0
    metrics = json.loads(text("flow_route.json"))
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    assert route_violations(json.dumps(metrics)) == 4


def test_route_metrics_missing_or_garbled_fail():
    metrics = json.loads(text("flow_route.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(ReportError):
        route_violations(json.dumps(metrics))
    with pytest.raises(ReportError):
        route_violations(text("flow_route.json")[:40])


def test_clock_and_derate():
    assert clock_and_derate(text("flow_final.sdc")) == (5.0, 5.0)
    early_only = text("flow_final.sdc").replace("-early 0.9500", "-early 0.9700")
    assert clock_and_derate(early_only) == (5.0, pytest.approx(3.0))


def test_sdc_without_derate_or_clock_fails():
    with pytest.raises(ReportError):
        clock_and_derate(text("flow_final.sdc").replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(ReportError):
        clock_and_derate(text("flow_final.sdc").replace("create_clock", "# create_clock"))


# ------------------------------------------------------------------ freshness
def test_stale_and_missing_reports(tmp_path):
    source, fresh, old = (tmp_path / name for name in ("source", "fresh", "old"))
    for path in (old, source, fresh):
        path.write_text("x")
    os.utime(old, (1000, 1000))
    os.utime(source, (2000, 2000))
    os.utime(fresh, (3000, 3000))
    assert stale([fresh], [source]) == []
    assert stale([fresh, old, tmp_path / "absent"], [source]) == [str(old), str(tmp_path / "absent")]
    assert stale([fresh], [source, tmp_path / "gone"]) == [str(tmp_path / "gone")]
