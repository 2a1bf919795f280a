#!/usr/bin/env python3
"""Routed trim logic figures"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rfmeas

MeasurementError = rfmeas.MeasurementError

RESULTS = os.path.join("results", "ihp-sg13g2", "trim_sar", "base")
REPORTS = os.path.join("reports", "ihp-sg13g2", "trim_sar", "base")
LOGS = os.path.join("logs", "ihp-sg13g2", "trim_sar", "base")

ROUTER_RECORD = re.compile(r"^violation type:")
ROUTER_DETAIL = re.compile(r"^\s+\S|^\s*$")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTER_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
CHECK_SETUP = re.compile(r"^== check_setup\n(.*?)^== end of check_setup$", re.M | re.S)
GATE_FIGURE = re.compile(r"^(failures|reset_unknowns) = (\S+)\s*$", re.M)


def read_text(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file is missing")
    with open(path) as handle:
        return handle.read()


def router_violations(report, log):
    """Return the detailed router's violation count from its DRC report, checked against its log."""
    records = 0
    for number, line in enumerate(report.splitlines(), start=1):
        if ROUTER_RECORD.match(line):
            records += 1
        elif records == 0 or not ROUTER_DETAIL.match(line):
            raise MeasurementError(f"router report line {number} is not part of a violation: '{line.strip()}'")

    if not ROUTER_DONE.search(log):
        raise MeasurementError("router log does not say that detailed routing completed")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise MeasurementError("router log holds no violation count")
    if int(counts[-1]) != records:
        raise MeasurementError(f"router log ends with {counts[-1]} violations, its report lists {records}")
    return records


def antenna_violations(log):
    """Return the nets that break the antenna rule, from one check_antennas run."""
    counts = ANTENNA_NETS.findall(log)
    if len(counts) != 1:
        raise MeasurementError(f"antenna log holds {len(counts)} net counts, expected one")
    return int(counts[0])


def worst_slack(log):
    """Return the smaller of the worst setup and hold slack of one timing session, in ns."""
    untimed = CHECK_SETUP.search(log)
    if untimed is None:
        raise MeasurementError("timing log has no check_setup section")
    warnings = [line for line in untimed.group(1).splitlines() if line.strip()]
    if warnings:
        raise MeasurementError("check_setup: " + " ".join(line.strip() for line in warnings[:6]))

    annotation = {kind: int(count) for count, kind in UNANNOTATED.findall(log)}
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise MeasurementError("timing log does not say how many drivers lack parasitics")
    if any(annotation.values()):
        raise MeasurementError(f"drivers without extracted parasitics: {annotation}")

    slacks = {}
    for kind, text in WORST_SLACK.findall(log):
        if kind in slacks:
            raise MeasurementError(f"timing log repeats the worst {kind} slack")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"worst {kind} slack is '{text}'") from None
        if not math.isfinite(value):
            raise MeasurementError(f"worst {kind} slack is {text}, so no path was timed")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasurementError(f"timing log has no worst {kind} slack")
    return min(slacks["max"], slacks["min"])


def gate_figures(output):
    """Return the gate-level failures and reset unknowns that the logic bench printed."""
    figures = {}
    for name, text in GATE_FIGURE.findall(output):
        if name in figures:
            raise MeasurementError(f"logic bench printed {name} twice")
        if not text.isdigit():
            raise MeasurementError(f"logic bench printed {name} = {text}")
        figures[name] = int(text)
    for name in ("failures", "reset_unknowns"):
        if name not in figures:
            raise MeasurementError(f"logic bench printed no {name}")
    return figures["failures"], figures["reset_unknowns"]


def measure(work):
    """Yield (figure, value) for every figure that the flow's reports give, then raise on the first failure."""
    failures = []

    def attempt(step):
        try:
            return step()
        except MeasurementError as error:
            failures.append(str(error))
            return None

    def routing():
        report = read_text(os.path.join(work, REPORTS, "5_route_drc.rpt"))
        log = read_text(os.path.join(work, LOGS, "5_2_route.log"))
        antennas = read_text(os.path.join(work, "checks.log"))
        return router_violations(report, log) + antenna_violations(antennas)

    results = [("violations", attempt(routing))]
    for corner in ("slow", "fast"):
        log = os.path.join(work, f"timing_{corner}.log")
        results.append((f"slack_{corner}_ns", attempt(lambda: worst_slack(read_text(log)))))
    gate = attempt(lambda: gate_figures(read_text(os.path.join(work, "gate", "figures.txt"))))
    results.append(("gate_failures", gate and gate[0]))
    results.append(("gate_reset_unknowns", gate and gate[1]))
    return results, failures


def main():
    parser = argparse.ArgumentParser(description="Print the routed trim logic's figures from a flow work folder.")
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.work:
        sys.exit("error: no work folder given and SIGNOFF_DIR is not set")

    results, failures = measure(arguments.work)
    for name, value in results:
        if value is None:
            continue
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    for failure in failures:
        print(f"flow_post: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
