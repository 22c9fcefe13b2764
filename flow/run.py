#!/usr/bin/env python3
"""Sequencer through the kit's stock OpenROAD flow, with its slack, violations and supply current."""

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORES = 2

# The product clock and the typical logic supply
PRODUCT_PERIOD_NS = 1000
VDIG = 1.2

# OpenSTA reports a slack of 1e30 s where nothing is timed, which would pass any minimum.
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


# Report reading

def read_metrics(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is {value!r}, not a number")
    return float(value)


def slack_ns(metrics, key, path):
    value = number(metrics, key, path)
    if abs(value) >= UNTIMED_NS:
        raise FlowError(f"{key} in {path} is {value:g} ns: no path was timed")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{key} in {path} is {value:g}, not a count")
    return int(value)


def flow_figures(logs):
    """Worst slack over both Liberty corners from the finish report, violations after detailed routing."""
    finish = Path(logs) / "6_report.json"
    route = Path(logs) / "5_2_route.json"
    finish_metrics = read_metrics(finish)
    route_metrics = read_metrics(route)
    return {
        "setup_slack_ns": slack_ns(finish_metrics, "finish__timing__setup__ws", finish),
        "hold_slack_ns": slack_ns(finish_metrics, "finish__timing__hold__ws", finish),
        "route_violations": count(route_metrics, "detailedroute__route__drc_errors", route),
        "cells": count(finish_metrics, "finish__design__instance__count__stdcell", finish),
        "cell_area_um2": number(finish_metrics, "finish__design__instance__area__stdcell", finish),
        "core_area_um2": number(finish_metrics, "finish__design__core__area", finish),
    }


def total_power_w(report):
    """Total of report_power's table, in watts."""
    if "(Watts)" not in report:
        raise FlowError("report_power printed no table in watts")
    totals = [line.split() for line in report.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FlowError(f"report_power printed {len(totals)} Total lines, expected one")
    fields = totals[0]
    try:
        values = [float(field) for field in fields[1:5]]
    except ValueError:
        values = []
    if len(values) != 4 or not all(math.isfinite(value) and value >= 0 for value in values):
        raise FlowError(f"report_power's Total line is unreadable: {' '.join(fields)}")
    return values[3]


def current_ua(power_w):
    return power_w / VDIG * 1e6


# Flow and power runs

def run_flow(log):
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={CORES}",
    ]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError("the flow failed (make exited with {}), last lines of {}:\n{}".format(
            result.returncode, log, "\n".join(tail)))


def run_power(results, log):
    # Activities are OpenSTA's defaults (each input toggles once in ten clocks), so the current is an estimate.
    environment = dict(
        os.environ,
        SEQUENCER_ODB=str(results / "6_final.odb"),
        SEQUENCER_SPEF=str(results / "6_final.spef"),
        SEQUENCER_LIB=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
                          / "sg13g2_stdcell_typ_1p20V_25C.lib"),
        SEQUENCER_PERIOD_NS=str(PRODUCT_PERIOD_NS),
    )
    for name in ("SEQUENCER_ODB", "SEQUENCER_SPEF", "SEQUENCER_LIB"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    result = subprocess.run(
        ["openroad", "-exit", "-no_init", "-threads", str(CORES), str(ROOT / "flow" / "power.tcl")],
        env=environment, capture_output=True, text=True,
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the power run failed (openroad exited with {result.returncode}), see {log}")
    return total_power_w(result.stdout)


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")

    # A fresh tree every time, so that no step is skipped on stale results.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    start = time.monotonic()
    run_flow(WORK / "make.log")
    figures = flow_figures(WORK / "logs" / PLATFORM / DESIGN / "base")
    power = run_power(WORK / "results" / PLATFORM / DESIGN / "base", WORK / "power.log")
    elapsed = time.monotonic() - start

    print(f"{figures['cells']} cells, {figures['cell_area_um2']:.0f} um2 of cells in a core of "
          f"{figures['core_area_um2']:.0f} um2, {elapsed:.0f} s on {CORES} cores")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    # Estimate from report_power at 1 MHz, typical Liberty, default activities
    print(f"sequencer_ua = {current_ua(power):.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
