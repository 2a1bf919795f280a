#!/usr/bin/env python3
"""Figures of the core bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rfmeas

# HBT units of each group
UNITS = {"stage1": 2, "stage2": 20, "replica": 8}


def balance_errors_pct(path):
    """Each stage's current against the replica's unit current times its units, in %."""
    rfmeas.progress(f"core_post: reading {path}")
    _, _, vectors = rfmeas.read_wrdata(path)
    currents = {}
    for name in UNITS:
        values = rfmeas.need_vector(vectors, name, path)
        if len(values) != 1:
            raise rfmeas.MeasurementError(f"{path}: {len(values)} points of {name}, one expected")
        currents[name] = float(values[0].real)
        if currents[name] <= 0:
            raise rfmeas.MeasurementError(f"{path}: {name} carries no current ({currents[name]:g} A)")
    unit = currents["replica"] / UNITS["replica"]
    return {stage: (currents[stage] / (unit * UNITS[stage]) - 1) * 100 for stage in ("stage1", "stage2")}


def worst_magnitude(errors):
    return max(abs(value) for value in errors.values())


def main():
    folder = rfmeas.run_dir()
    path = os.path.join(folder, "core.dat")
    freq, s = rfmeas.read_s_parameters(path, "core_post")

    # pair the ports, B2 first, C2 second
    sdd, _ = rfmeas.mixed_mode(freq, s)

    # emitter path balance at the bench's fixed VB
    errors = balance_errors_pct(os.path.join(folder, "core_bias.dat"))

    rfmeas.report("q2_isolation_db", rfmeas.gain_db_at(freq, sdd[:, 0, 1], rfmeas.CENTRE, path))
    rfmeas.report("q2_gain_db", rfmeas.gain_db_at(freq, sdd[:, 1, 0], rfmeas.CENTRE, path))
    rfmeas.report("b2_cap_ff", rfmeas.port_capacitance_ff(freq, sdd, 0, rfmeas.R_DIFF, path))
    rfmeas.report("c2_cap_ff", rfmeas.port_capacitance_ff(freq, sdd, 1, rfmeas.R_DIFF, path))
    rfmeas.report("stage1_balance_pct", errors["stage1"])
    rfmeas.report("stage2_balance_pct", errors["stage2"])
    rfmeas.report("emitter_balance_pct", worst_magnitude(errors))


if __name__ == "__main__":
    rfmeas.main_guard(main)
