#!/usr/bin/env python3
"""Trim spread over the mismatch samples"""

import argparse
import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rfmeas

STAGES = (("stage 1", "stage1_spread"), ("stage 2", "stage2_spread"))
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def read_samples(path):
    """Return {row: {sample: value}} from a values.csv that signoff sim wrote."""
    if not os.path.isfile(path):
        raise rfmeas.MeasurementError(f"{path}: file is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise rfmeas.MeasurementError(f"{path}: header is not {','.join(COLUMNS)}")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise rfmeas.MeasurementError(f"{path}: line {number} has {len(fields)} fields")
        row, where, text = fields[0], fields[1], fields[2]
        match = SAMPLE.match(where)
        if not match:
            continue
        try:
            value = float(text)
        except ValueError:
            raise rfmeas.MeasurementError(f"{path}: line {number} has no number but '{text}'") from None
        if not math.isfinite(value):
            raise rfmeas.MeasurementError(f"{path}: line {number} holds {text}")
        sample = int(match.group(2))
        if sample in rows.setdefault(row, {}):
            raise rfmeas.MeasurementError(f"{path}: line {number} repeats {row} sample {sample}")
        rows[row][sample] = value
    return rows


def spread(values):
    """Mean, sample sigma and the value of largest magnitude, with its sign."""
    if len(values) < 2:
        raise rfmeas.MeasurementError(f"{len(values)} samples are too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return mean, sigma, worst


def stage_table(rows, samples, path):
    table = []
    for stage, row in STAGES:
        found = rows.get(row)
        if not found:
            raise rfmeas.MeasurementError(f"{path}: no samples of row {row}")
        missing = sorted(set(range(1, samples + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, samples + 1)))
        if missing or extra:
            raise rfmeas.MeasurementError(
                f"{path}: row {row} has {len(found)} samples, not 1 to {samples} "
                f"(missing {missing[:5]}, unexpected {extra[:5]})")
        values = [found[sample] for sample in range(1, samples + 1)]
        mean, sigma, worst = spread(values)
        table.append((stage, mean, sigma, worst, values.index(worst) + 1))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the mismatch run")
    parser.add_argument("--samples", type=int, default=100)
    arguments = parser.parse_args()

    rfmeas.progress(f"mismatch_stats: reading {arguments.values}")
    rows = read_samples(arguments.values)
    table = stage_table(rows, arguments.samples, arguments.values)

    print(f"{'stage':<8} {'samples':>7} {'mean %':>8} {'sigma %':>8} {'worst %':>8}  worst sample")
    for stage, mean, sigma, worst, sample in table:
        print(f"{stage:<8} {arguments.samples:>7} {mean:>8.3f} {sigma:>8.3f} {worst:>8.3f}  {sample}")


if __name__ == "__main__":
    rfmeas.main_guard(main)
