"""Flow report reader tests"""

import shutil
from pathlib import Path

import pytest

from prowl_wake import flow_report

CASE = Path(__file__).parent / "cases" / "flow_build"
STAGE = Path("sky130hd") / "wake_corr" / "base"


@pytest.fixture
def build(tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(CASE, copy)
    return copy


def test_known_build_gives_known_figures():
    result = flow_report.figures(CASE)
    assert result["setup_slack_ns"] == 12.5
    assert result["hold_slack_ns"] == 0.375
    assert result["violations"] == 2 + 1 + 1 + 3 + 1 + 4
    assert result["cells"] == 200
    assert result["cell_area_um2"] == 2500.5


def test_main_prints_the_figures(capsys):
    assert flow_report.main([str(CASE)]) == 0
    output = capsys.readouterr().out
    assert "setup_slack_ns = 12.500\n" in output
    assert "hold_slack_ns = 0.375\n" in output
    assert "violations = 12\n" in output


def test_corners_are_not_swapped(build):
    reports = build / "reports" / STAGE
    slow = (reports / "time_slow.rpt").read_text()
    fast = (reports / "time_fast.rpt").read_text()
    (reports / "time_slow.rpt").write_text(fast)
    (reports / "time_fast.rpt").write_text(slow)
    with pytest.raises(flow_report.FlowReportError, match="corner"):
        flow_report.figures(build)


@pytest.mark.parametrize("name", [
    "reports/sky130hd/wake_corr/base/time_slow.rpt",
    "reports/sky130hd/wake_corr/base/time_fast.rpt",
    "reports/sky130hd/wake_corr/base/5_route_drc.rpt",
    "reports/sky130hd/wake_corr/base/drt_antennas.log",
    "reports/sky130hd/wake_corr/base/6_drc.lyrdb",
    "logs/sky130hd/wake_corr/base/5_2_route.json",
    "logs/sky130hd/wake_corr/base/6_report.json",
])
def test_missing_report_fails(build, name, capsys):
    (build / name).unlink()
    with pytest.raises(flow_report.FlowReportError, match="no such file"):
        flow_report.figures(build)
    assert flow_report.main([str(build)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns 0.375", "hold_slack_ns"),
    ("hold_slack_ns 0.375", "hold_slack_ns abc"),
    ("hold_slack_ns 0.375", "hold_slack_ns 1e+30"),
    ("hold_slack_ns 0.375\n", ""),
    ("max_fanout_violations 4", "max_fanout_violations 2.5"),
    ("period_ns 590.000", "period_ns 0.000"),
])
def test_garbled_time_report_fails(build, old, new):
    path = build / "reports" / STAGE / "time_fast.rpt"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(build)


def test_garbled_metrics_fail(build):
    path = build / "logs" / STAGE / "5_2_route.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(flow_report.FlowReportError, match="not JSON"):
        flow_report.figures(build)


def test_missing_metric_fails(build):
    path = build / "logs" / STAGE / "6_report.json"
    path.write_text(path.read_text().replace('"finish__timing__drv__max_cap": 3,\n', ""))
    with pytest.raises(flow_report.FlowReportError, match="max_cap"):
        flow_report.figures(build)


def test_drc_report_must_match_the_router(build):
    path = build / "reports" / STAGE / "5_route_drc.rpt"
    path.write_text("")
    with pytest.raises(flow_report.FlowReportError, match="markers"):
        flow_report.figures(build)



@pytest.mark.parametrize("old, new", [
    ("</report-database>", ""),
    ("<items>", "<markers>"),
])
def test_garbled_klayout_report_fails(build, old, new):
    path = build / "reports" / STAGE / "6_drc.lyrdb"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(flow_report.FlowReportError, match="report database"):
        flow_report.figures(build)


def test_klayout_report_without_rules_fails(build):
    path = build / "reports" / STAGE / "6_drc.lyrdb"
    text = path.read_text()
    start, end = text.index("<categories>"), text.index("</categories>")
    path.write_text(text[:start] + "<categories>" + text[end:])
    with pytest.raises(flow_report.FlowReportError, match="no rule"):
        flow_report.figures(build)
