import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# Route violations
# The dirty report is the router's own, from the same global route stopped after two iterations.
# Its metrics are the clean run's, cut to those two iterations.

def test_route_clean():
    assert flow.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_clean_drc.rpt") == 0


def test_route_dirty():
    assert flow.route_violations(CASES / "flow_route_dirty.json", CASES / "flow_route_dirty_drc.rpt") == 3


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_clean.json", "flow_route_dirty_drc.rpt"),
    ("flow_route_dirty.json", "flow_route_clean_drc.rpt"),
])
def test_route_metrics_and_report_disagree(metrics, report):
    with pytest.raises(flow.FlowError, match="lists"):
        flow.route_violations(CASES / metrics, CASES / report)


@pytest.mark.parametrize("metrics", ["flow_route_no_count.json", "flow_route_cut_off.json"])
def test_route_metrics_unreadable(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / metrics, CASES / "flow_route_clean_drc.rpt")


def test_route_report_garbled(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Metal Spacing on net12\n")
    with pytest.raises(flow.FlowError, match="no violation entry"):
        flow.route_violations(CASES / "flow_route_clean.json", report)


@pytest.mark.parametrize("missing", ["metrics", "report"])
def test_route_file_missing(tmp_path, missing):
    metrics = tmp_path / "5_2_route.json" if missing == "metrics" else CASES / "flow_route_clean.json"
    report = tmp_path / "5_route_drc.rpt" if missing == "report" else CASES / "flow_route_clean_drc.rpt"
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_violations(metrics, report)


# Slack from one corner's timing log

@pytest.mark.parametrize("log, setup, hold", [
    ("flow_sta_slow.log", 3.5598, 0.3570),
    ("flow_sta_fast.log", 7.0464, 0.1196),
])
def test_slacks_known(log, setup, hold):
    assert flow.sta_slacks(CASES / log) == pytest.approx((setup, hold))


@pytest.mark.parametrize("log, message", [
    ("flow_sta_cut_off.log", "hold_slack_ns"),
    ("flow_sta_garbled.log", "not a number"),
    ("flow_sta_untimed.log", "no path was timed"),
    ("flow_sta_unannotated.log", "4 drivers have no parasitics"),
])
def test_slacks_unreadable(log, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.sta_slacks(CASES / log)


def test_slacks_log_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.sta_slacks(tmp_path / "sta_slow.log")


# Whole bench, failing at once without the flow's home

def test_bench_fails_without_flow(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=env, cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "the flow failed" in result.stderr
