import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# CORNER SLACK

def test_slack_of_each_corner():
    slack = flow.parse_corner_slack(case("flow_corner_slack.rpt"))
    assert slack == {
        ("slow", "setup"): 298.668,
        ("slow", "hold"): 1.749,
        ("fast", "setup"): 298.859,
        ("fast", "hold"): 0.158,
    }


def test_slack_keeps_corner_and_sign_in_any_order():
    slack = flow.parse_corner_slack(case("flow_corner_slack_reordered.rpt"))
    assert slack[("fast", "hold")] == -0.042
    assert slack[("fast", "setup")] == 12.5
    assert slack[("slow", "hold")] == 0.31
    assert slack[("slow", "setup")] == -3.25


@pytest.mark.parametrize("name", [
    "flow_corner_slack_no_fast_hold.rpt",
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_untimed.rpt",
])
def test_slack_report_that_cannot_be_read_fails(name):
    with pytest.raises(flow.ReportError):
        flow.parse_corner_slack(case(name))


def test_slack_given_twice_fails():
    text = case("flow_corner_slack.rpt") + "corner slow\nhold 5.0\n"
    with pytest.raises(flow.ReportError):
        flow.parse_corner_slack(text)


def test_empty_slack_report_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_corner_slack("")


# ROUTING

def test_route_violations_add_drc_and_antenna():
    assert flow.parse_route_violations(case("flow_route.json")) == 4
    assert flow.parse_route_violations(case("flow_route_clean.json")) == 0


@pytest.mark.parametrize("name", ["flow_route_no_drc.json", "flow_route_truncated.json"])
def test_route_metrics_that_cannot_be_read_fail(name):
    with pytest.raises(flow.ReportError):
        flow.parse_route_violations(case(name))


# FIGURES

def test_figures_name_one_corner_each():
    slack = flow.parse_corner_slack(case("flow_corner_slack_reordered.rpt"))
    assert flow.figures(2, slack) == [
        "route_violations = 2",
        "setup_slack_slow_ns = -3.250",
        "hold_slack_slow_ns = 0.310",
        "setup_slack_fast_ns = 12.500",
        "hold_slack_fast_ns = -0.042",
    ]


# RUN

def write_run(work, slack=True, log=""):
    logs = work / "logs" / flow.DESIGN
    reports = work / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(case("flow_route_clean.json"))
    (logs / "2_1_floorplan.log").write_text(log)
    if slack:
        (reports / "6_finish_corners.rpt").write_text(case("flow_corner_slack.rpt"))


def test_reports_of_a_run(tmp_path):
    write_run(tmp_path)
    violations, slack = flow.read_reports(tmp_path)
    assert violations == 0
    assert slack[("fast", "hold")] == 0.158


def test_missing_slack_report_fails(tmp_path):
    write_run(tmp_path, slack=False)
    with pytest.raises(flow.ReportError, match="missing report"):
        flow.read_reports(tmp_path)


def test_constraint_that_matched_nothing_fails(tmp_path):
    write_run(tmp_path, log="[WARNING STA-0363] pin 'gate_en*/D' not found.\n")
    with pytest.raises(flow.ReportError, match="STA-0363"):
        flow.read_reports(tmp_path)


def test_failed_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\texit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() != 0
    assert capsys.readouterr().out == ""


def test_flow_without_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() != 0
    assert capsys.readouterr().out == ""
