import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def corners(name):
    return flow.parse_corners((CASES / name).read_text())


def test_known_report():
    figures = corners("corners_slow_first.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(7.8611)
    assert figures["hold_slack_ns"] == pytest.approx(0.2322)
    assert figures["period_ns"] == pytest.approx(20.0)
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_worst_corner_whichever_comes_first():
    figures = corners("corners_fast_first.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-0.125)
    assert figures["hold_slack_ns"] == pytest.approx(0.2322)


def test_smallest_derate_on_the_tree():
    assert corners("corners_fast_first.rpt")["derate_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["corners_no_fast.rpt", "corners_garbled.rpt", "corners_no_derate.rpt"])
def test_incomplete_or_garbled_report_fails(name):
    with pytest.raises(ValueError):
        corners(name)


def test_violations_add_up():
    route = (CASES / "route_metrics.json").read_text()
    final = (CASES / "final_metrics.json").read_text()
    assert flow.count_violations(route, final) == 10


@pytest.mark.parametrize("route, final", [
    ("route_metrics_cut.json", "final_metrics.json"),
    ("route_metrics.json", "final_metrics_short.json"),
])
def test_missing_or_cut_metrics_fail(route, final):
    with pytest.raises(ValueError):
        flow.count_violations((CASES / route).read_text(), (CASES / final).read_text())


def test_missing_report_fails(tmp_path):
    reports = tmp_path / "reports" / "sky130hd" / "skiaz_ctrl" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "skiaz_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corners_slow_first.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    with pytest.raises(ValueError, match="6_report.json"):
        flow.results(tmp_path)

    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    assert flow.results(tmp_path)["violations"] == 10
