import shutil
from pathlib import Path

import pytest

from flow import report
from flow.report import ReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def build(tmp_path, slow="flow_sta_slow.log", fast="flow_sta_fast.log", route="flow_route.log", drc=""):
    shutil.copy(CASES / slow, tmp_path / "sta_slow.log")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.log")
    logs = tmp_path / "logs" / report.DESIGN
    reports = tmp_path / "reports" / report.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text(drc)
    return tmp_path


def test_each_corner():
    assert report.parse_timing(case("flow_sta_slow.log"), "slow") == pytest.approx((13.0527, 0.5019), abs=1e-6)
    assert report.parse_timing(case("flow_sta_fast.log"), "fast") == pytest.approx((14.6324, 0.0969), abs=1e-6)


def test_worst_in_both_orders():
    slow = (13.0527, 0.5019)
    fast = (14.6324, -0.0969)
    assert report.worst([slow, fast]) == pytest.approx((13.0527, -0.0969), abs=1e-6)
    assert report.worst([fast, slow]) == pytest.approx((13.0527, -0.0969), abs=1e-6)
    assert report.worst([(-1.5, 0.2), (2.0, 0.1)]) == pytest.approx((-1.5, 0.1), abs=1e-6)
    assert report.worst([(2.0, 0.1), (-1.5, 0.2)]) == pytest.approx((-1.5, 0.1), abs=1e-6)


def test_figures_printed(tmp_path, capsys):
    assert report.main(["report.py", str(build(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 13.0527",
        "hold_slack_ns = 0.0969",
        "violations = 0",
    ]


def test_violations_left():
    assert report.parse_route(case("flow_route.log"), "") == 0
    assert report.parse_route(case("flow_route_two.log"), case("flow_route_two_drc.rpt")) == 2


@pytest.mark.parametrize("missing", ["sta_fast.log", "logs", "reports"])
def test_missing_report_fails(tmp_path, missing, capsys):
    work = build(tmp_path)
    target = work / missing
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    assert report.main(["report.py", str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="unparsed"):
        report.parse_timing(case("flow_sta_garbled.log"), "slow")


@pytest.mark.parametrize("text, reason", [
    ("corner slow\nworst slack max INF\nworst slack min 0.5\n", "not finite"),
    ("corner slow\nworst slack max abc\nworst slack min 0.5\n", "not a number"),
    ("corner slow\nworst slack max 13.05\n", "no worst min"),
    ("worst slack max 13.05\nworst slack min 0.5\n", "no corner"),
    ("corner fast\nworst slack max 13.05\nworst slack min 0.5\n", "expected corner slow"),
    ("Warning: There are 14 unconstrained endpoints.\ncorner slow\nworst slack max 13.05\nworst slack min 0.5\n",
     "incomplete"),
])
def test_bad_timing_fails(text, reason):
    with pytest.raises(ReportError, match=reason):
        report.parse_timing(text, "slow")


def test_route_mismatch_fails():
    with pytest.raises(ReportError, match="lists 2"):
        report.parse_route(case("flow_route.log"), case("flow_route_two_drc.rpt"))


def test_route_garbled_fails():
    garbled = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(ReportError, match="unparsed"):
        report.parse_route(garbled, "")
    unfinished = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="did not complete"):
        report.parse_route(unfinished, "")
    with pytest.raises(ReportError, match="no violation count"):
        report.parse_route("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="lists no violation"):
        report.parse_route(case("flow_route.log"), "Error: report truncated\n")
