import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# TIMING
def test_hold_miss_keeps_its_sign():
    text = case("flow_sta_hold_miss.log")
    assert flow_run.parse_worst_slack(text, "max") == pytest.approx(15.4205)
    assert flow_run.parse_worst_slack(text, "min") == pytest.approx(-0.0412)


def test_design_figures():
    text = case("flow_sta_hold_miss.log")
    assert flow_run.parse_number(text, "clock_period") == pytest.approx(20.0)
    assert flow_run.parse_number(text, "cell_count") == 177
    assert flow_run.parse_number(text, "cell_area") == pytest.approx(3088.03, abs=0.01)


def test_unconstrained_design_fails():
    text = case("flow_sta_unconstrained.log")
    for kind in ("max", "min"):
        with pytest.raises(flow_run.FlowError):
            flow_run.parse_worst_slack(text, kind)


def test_truncated_timing_fails():
    text = case("flow_sta_truncated.log")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_worst_slack(text, "min")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_number(text, "clock_period")


# VIOLATIONS
def test_drc_report_count():
    assert flow_run.parse_drc_report(case("flow_route_drc.rpt")) == 3


def test_clean_drc_report():
    assert flow_run.parse_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_drc_report(case("flow_route_drc_garbled.rpt"))
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_drc_report("Segmentation fault\n")


def test_last_antenna_check_counts():
    assert flow_run.parse_antenna_log(case("flow_route.log")) == 1


def test_routing_log_without_antenna_check_fails():
    text = case("flow_route.log").replace("ANT-0002", "ANT-0001")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_antenna_log(text)


# WHOLE SCRIPT
def test_missing_tools_fail_without_figures(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing tools" in result.stderr
