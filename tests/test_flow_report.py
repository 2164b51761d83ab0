import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def run(capsys, drc, antenna, route, slow, fast):
    status = report.main(["--drc", str(CASES / drc), "--antenna", str(CASES / antenna),
                          "--route-log", str(CASES / route), "--timing", str(CASES / slow), str(CASES / fast)])
    return status, capsys.readouterr().out


def test_clean_route_gives_known_figures(capsys):
    status, out = run(capsys, "drc_empty.rpt", "antenna_empty.log", "route_clean.log", "sta_slow.log", "sta_fast.log")
    assert status == 0
    assert out.splitlines() == ["violations = 0", "wns_ns = 1.5000", "whs_ns = 0.0500"]


def test_violations_add_drc_and_antenna_from_the_last_pass():
    assert report.routing_violations(text("drc_two.rpt"), text("route_dirty.log")) == 2
    assert report.antenna_violations(text("antenna_one.log"), text("route_dirty.log")) == 1


def test_timer_violators_add_to_the_route_count(capsys):
    for slow, fast in [("sta_electrical.log", "sta_fast.log"), ("sta_fast.log", "sta_electrical.log")]:
        status, out = run(capsys, "drc_two.rpt", "antenna_one.log", "route_dirty.log", slow, fast)
        assert status == 0
        assert out.splitlines()[0] == "violations = 10"


def test_worst_slack_in_either_order():
    logs = [text("sta_slow.log"), text("sta_fast.log")]
    assert report.worst_slacks(logs) == (1.5, 0.05)
    assert report.worst_slacks(logs[::-1]) == (1.5, 0.05)


def test_negative_hold_slack_is_the_worst_in_either_order():
    logs = [text("sta_slow.log"), text("sta_negative.log")]
    assert report.worst_slacks(logs) == (1.5, -0.2)
    assert report.worst_slacks(logs[::-1]) == (1.5, -0.2)


@pytest.mark.parametrize("drc, antenna, route", [
    ("drc_two.rpt", "antenna_empty.log", "route_clean.log"),
    ("drc_empty.rpt", "antenna_one.log", "route_clean.log"),
    ("drc_empty.rpt", "antenna_empty.log", "route_no_antenna.log"),
    ("drc_empty.rpt", "antenna_empty.log", "route_missing.log"),
], ids=["drc_report_disagrees", "antenna_report_disagrees", "no_antenna_count", "missing_route_log"])
def test_unreadable_route_fails(capsys, drc, antenna, route):
    status, out = run(capsys, drc, antenna, route, "sta_slow.log", "sta_fast.log")
    assert status == 1
    assert "violations =" not in out


@pytest.mark.parametrize("slow, fast", [
    ("sta_no_hold.log", "sta_fast.log"),
    ("sta_garbled.log", "sta_fast.log"),
    ("sta_fast.log", "sta_fast.log"),
    ("sta_slow.log", "sta_missing.log"),
    ("sta_no_fanout.log", "sta_fast.log"),
    ("sta_slow.log", "sta_slew_garbled.log"),
], ids=["missing_hold", "infinite_slack", "corner_twice", "missing_log", "missing_fanout_count",
        "garbled_slew_count"])
def test_unreadable_timing_fails(capsys, slow, fast):
    status, out = run(capsys, "drc_empty.rpt", "antenna_empty.log", "route_clean.log", slow, fast)
    assert status == 1
    assert "wns_ns" not in out
