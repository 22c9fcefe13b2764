"""Report reading of flow/run.py on typed flow reports."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

# The typed reports hold setup 12.3456 ns, hold -0.0421 ns and 3 violations after 67, 14 and 3 in the iterations.
EXPECTED = {
    "setup_slack_ns": 12.3456,
    "hold_slack_ns": -0.0421,
    "route_violations": 3,
    "cells": 442,
    "cell_area_um2": 7273.93,
    "core_area_um2": 15866.9,
}


@pytest.fixture
def logs(tmp_path):
    for name in ("6_report.json", "5_2_route.json"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, key, value):
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))


# Known answers

def test_known_reports():
    assert flow_run.flow_figures(CASES) == EXPECTED


def test_known_power():
    power = flow_run.total_power_w((CASES / "power.log").read_text())
    assert power == 7.0027e-06
    assert flow_run.current_ua(power) == pytest.approx(5.8356, abs=1e-4)


# Missing and garbled reports

@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_report(logs, name):
    (logs / name).unlink()
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.flow_figures(logs)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_truncated_report(logs, name):
    path = logs / name
    path.write_text(path.read_text()[:80])
    with pytest.raises(flow_run.FlowError, match="not valid JSON"):
        flow_run.flow_figures(logs)


@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__timing__setup__ws"),
    ("6_report.json", "finish__timing__hold__ws"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
])
def test_missing_key(logs, name, key):
    edit(logs / name, key, None)
    with pytest.raises(flow_run.FlowError, match=f"has no {key}"):
        flow_run.flow_figures(logs)


@pytest.mark.parametrize("value", ["N/A", "ERR", "0", True, [0.5]])
@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_slack_not_a_number(logs, key, value):
    edit(logs / "6_report.json", key, value)
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.flow_figures(logs)


def test_slack_nan(logs):
    path = logs / "6_report.json"
    path.write_text(path.read_text().replace("12.3456", "NaN"))
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.flow_figures(logs)


@pytest.mark.parametrize("value", [1e30, -1e39])
def test_untimed_slack(logs, value):
    edit(logs / "6_report.json", "finish__timing__hold__ws", value)
    with pytest.raises(flow_run.FlowError, match="no path was timed"):
        flow_run.flow_figures(logs)


@pytest.mark.parametrize("value", [-1, 2.5])
def test_violations_not_a_count(logs, value):
    edit(logs / "5_2_route.json", "detailedroute__route__drc_errors", value)
    with pytest.raises(flow_run.FlowError, match="not a count"):
        flow_run.flow_figures(logs)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Power (Watts)", "Power (mW)"), "no table in watts"),
    (lambda text: text.replace("Total ", "Sum "), "0 Total lines"),
    (lambda text: text + "Total 1e-6 1e-6 1e-6 3e-6 100.0%\n", "2 Total lines"),
    (lambda text: text.replace("7.0027e-06", "-nan"), "unreadable"),
    (lambda text: text.replace("7.0027e-06", "7.00.27"), "unreadable"),
    (lambda text: text.replace("9.0021e-08 7.0027e-06 100.0%", ""), "unreadable"),
    (lambda text: "", "no table in watts"),
])
def test_garbled_power(change, message):
    report = change((CASES / "power.log").read_text())
    with pytest.raises(flow_run.FlowError, match=message):
        flow_run.total_power_w(report)
