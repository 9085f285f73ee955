#!/usr/bin/env python3
"""Slack, router violations, power, cells and area of the routed sequencer."""

import argparse
import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
GROUPS = {"all": "every path", "i_controls": "I controls", "q_controls": "Q controls"}

SLACK = re.compile(r"slack (\S+) (\S+) (\S+) (\S+) (\S+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
ROUTED = "[INFO DRT-0198] Complete detail routing."
ANNOTATED = re.compile(r"activity annotated (\d+)")
POWER_TOTAL = re.compile(r"Total" + r"\s+(\S+)" * 4 + r"\s+100\.0%")
METRICS = {
    "cells": "finish__design__instance__count__stdcell",
    "area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
}


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as log:
            return log.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def slacks(path):
    """Worst slack of each group of endpoints at each corner and check."""
    worst = {}
    for line in read(path).splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}: line '{line}' not understood")
        group, corner, check, value, endpoint = match.groups()
        if group not in GROUPS or corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"{path}: line '{line}' names an unknown group, corner or check")
        value = number(value, path)
        key = (group, corner, check)
        if key not in worst or value < worst[key][0]:
            worst[key] = (value, endpoint)
    for group, name in GROUPS.items():
        for corner in CORNERS:
            for check in CHECKS:
                if (group, corner, check) not in worst:
                    raise FlowError(f"{path}: no {check} path to {name} at the {corner} corner")
    return worst


def violations(path):
    """The count of the detailed router's last iteration."""
    text = read(path)
    if ROUTED not in text:
        raise FlowError(f"{path}: detailed routing did not complete")
    counts = VIOLATIONS.findall(text[: text.index(ROUTED)])
    if not counts:
        raise FlowError(f"{path}: no violation count from the router")
    return int(counts[-1])


def power_mw(path):
    text = read(path)
    annotated = ANNOTATED.search(text)
    if not annotated:
        raise FlowError(f"{path}: no count of annotated activities")
    if int(annotated.group(1)) == 0:
        raise FlowError(f"{path}: no bit of the VCD matched the netlist")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"{path}: expected one Total line of report_power, found {len(totals)}")
    internal, switching, leakage, total = (number(value, path) for value in totals[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"{path}: the Total line does not add up")
    return total * 1e3


def metrics(path):
    try:
        report = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}")
    figures = {}
    for figure, key in METRICS.items():
        if key not in report:
            raise FlowError(f"{path}: no {key}")
        figures[figure] = number(str(report[key]), f"{path}: {key}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="log of flow/timing.tcl")
    parser.add_argument("--route", required=True, help="log of the flow's detailed routing")
    parser.add_argument("--power", required=True, help="log of flow/power.tcl")
    parser.add_argument("--metrics", required=True, help="the flow's final report, JSON")
    args = parser.parse_args()
    try:
        worst = slacks(args.timing)
        figures = {
            "setup_slack_ns": min(worst[("all", corner, "setup")][0] for corner in CORNERS),
            "hold_slack_ns": min(worst[("all", corner, "hold")][0] for corner in CORNERS),
            "violations": violations(args.route),
            "power_mw": power_mw(args.power),
        }
        for corner in CORNERS:
            for check in CHECKS:
                figures[f"{check}_slack_{corner}_ns"] = worst[("all", corner, check)][0]
        figures.update(metrics(args.metrics))
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            parts = ["{} {:.4f} ns at {}".format(name, *worst[(group, corner, check)]) for group, name in GROUPS.items()]
            print(f"{check} at {corner}: " + ", ".join(parts))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
