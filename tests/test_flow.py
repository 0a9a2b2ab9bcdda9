import shutil
from pathlib import Path

import pytest

from empac import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# TIMING
def test_hold_worse_than_setup():
    worst, both = flow.worst_slack(case("slack_hold_worse.log"))
    assert worst == pytest.approx(0.2384, abs=1e-6)
    assert both == {"setup": pytest.approx(99.3106), "hold": pytest.approx(0.2384)}


def test_setup_worse_than_hold():
    worst, _ = flow.worst_slack(case("slack_setup_worse.log"))
    assert worst == pytest.approx(0.15, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    worst, _ = flow.worst_slack(case("slack_negative.log"))
    assert worst == pytest.approx(-0.04, abs=1e-6)


@pytest.mark.parametrize("name", ["slack_no_path.log", "slack_cut_short.log", "slack_garbled.log"])
def test_bad_slack_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case(name))


def test_slack_printed_twice_fails():
    text = case("slack_setup_worse.log") + "setup_slack_ns 5.0\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


# ROUTING
def test_clean_route():
    assert flow.route_violations(case("route_clean.json"), "") == 0


def test_dirty_route_adds_drc_and_antenna_after_repair():
    # The later of two antenna counts is the one after repair.
    assert flow.route_violations(case("route_dirty.json"), case("route_dirty_drc.rpt")) == 3


def test_drc_report_must_agree_with_metrics():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_clean.json"), case("route_dirty_drc.rpt"))


@pytest.mark.parametrize("text", [case("route_no_count.json"), "{ not json", ""])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, "")


# WHOLE RUN FOLDER
def make_run(folder, slow, fast):
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / slow, folder / "slack_slow.log")
    shutil.copy(CASES / fast, folder / "slack_fast.log")


def test_figures_of_each_corner_stay_apart(tmp_path, capsys):
    make_run(tmp_path, "slack_setup_worse.log", "slack_hold_worse.log")
    assert flow.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in printed
    assert "slack_slow_ns = 0.1500" in printed
    assert "slack_fast_ns = 0.2384" in printed


def test_missing_report_fails(tmp_path, capsys):
    make_run(tmp_path, "slack_setup_worse.log", "slack_hold_worse.log")
    (tmp_path / "slack_fast.log").unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert "slack_fast_ns" not in capsys.readouterr().out
