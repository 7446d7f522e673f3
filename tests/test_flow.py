import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402


def test_corner_figures():
    figures = flow.read_figures(CASES / "timing_slow.txt", flow.TIMING_NAMES)
    assert figures == {"setup_slack_ns": 0.2916, "hold_slack_ns": 0.3736, "derate_pct": 5.0}


def test_negative_slack_keeps_its_sign(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("setup_slack_ns = -0.0420\nhold_slack_ns = 0.0100\nderate_pct = 5.00\n")
    assert flow.read_figures(path, flow.TIMING_NAMES)["setup_slack_ns"] == -0.042


def test_route_violations_from_report_and_metrics():
    assert flow.route_violations(CASES / "route_drc.rpt", CASES / "route_metrics.json") == 3


def test_clean_route(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    assert flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.json") == 0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    timed = {
        "slow": flow.read_figures(CASES / "timing_slow.txt", flow.TIMING_NAMES),
        "fast": flow.read_figures(CASES / "timing_fast.txt", flow.TIMING_NAMES),
    }
    result = flow.worst_corner({corner: timed[corner] for corner in order})
    assert result["setup_slack_ns"] == 0.2916
    assert result["hold_slack_ns"] == 0.1472
    assert result["setup_slack_fast_ns"] == 2.2703
    assert result["hold_slack_slow_ns"] == 0.3736
    assert result["derate_pct"] == 5.0


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path / "timing_slow.txt", flow.TIMING_NAMES)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "drc.rpt", CASES / "route_metrics.json")


@pytest.mark.parametrize("line", ["setup_slack_ns = inf", "setup_slack_ns = 0.29 ns", "setup_slack_ns 0.2916",
                                  "Error: no paths"])
def test_garbled_figure_line_fails(tmp_path, line):
    path = tmp_path / "timing.txt"
    path.write_text(f"{line}\nhold_slack_ns = 0.1472\nderate_pct = 5.00\n")
    with pytest.raises(flow.FlowError):
        flow.read_figures(path, flow.TIMING_NAMES)


def test_absent_figure_fails(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("setup_slack_ns = 0.2916\nderate_pct = 5.00\n")
    with pytest.raises(flow.FlowError):
        flow.read_figures(path, flow.TIMING_NAMES)


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text((CASES / "route_drc.rpt").read_text() + "[ERROR DRT-0073] no access point\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, CASES / "route_metrics.json")


def test_report_and_metrics_disagree(tmp_path):
    shutil.copy(CASES / "route_drc.rpt", tmp_path / "drc.rpt")
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.json")
