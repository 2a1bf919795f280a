#!/usr/bin/env python3
"""Gain and noise figure of the model beside the transistors"""

import os
import sys

import numpy as np

import fit
import sim
from linearity import load_run

rfmeas = fit.rfmeas
START, STOP, POINTS = 40e9, 80e9, 161
TABLE_GHZ = [40, 45, 50, 55, 58, 61, 64, 67, 70, 75, 80]


def on_grid(freq, values, grid, path):
    """values at each grid frequency, every one of which must be a sweep point."""
    return np.array([values[rfmeas.need_frequency(freq, target, path)] for target in grid])


def corner_curves(runs, corner, folder):
    run = load_run(runs, corner)
    run_folder = os.path.join(runs, "spec", "model", corner)
    grid = np.linspace(START, STOP, POINTS)

    # transistors, from the model bench's own runs
    path = os.path.join(run_folder, "sparam.dat")
    freq, sdd = sim.read_sdd(path, "spectrum")
    transistor_gain = rfmeas.db(on_grid(freq, sdd[:, 1, 0], grid, path))
    path = os.path.join(run_folder, "noise.dat")
    freq, density = sim.read_noise(path)
    transistor_nf = on_grid(freq, rfmeas.noise_figure_db(density), grid, path)

    # model over the same grid
    sim.write_spiceinit(folder, with_kit=False)
    sim.run_deck(folder, "sparam", sim.sparam_deck(run["params"], START, STOP, POINTS, "sparam.dat"),
                 ["sparam.dat"])
    freq, sdd = sim.read_sdd(os.path.join(folder, "sparam.dat"), "spectrum")
    model_gain = rfmeas.db(on_grid(freq, sdd[:, 1, 0], grid, "model sparam.dat"))
    sim.run_deck(folder, "noise", sim.noise_deck(run["params"], START, STOP, POINTS, "noise.dat"),
                 ["noise.dat"])
    freq, density = sim.read_noise(os.path.join(folder, "noise.dat"))
    model_nf = on_grid(freq, rfmeas.noise_figure_db(density), grid, "model noise.dat")

    curves = np.column_stack([grid / 1e9, transistor_gain, model_gain, transistor_nf, model_nf])
    np.savetxt(os.path.join(folder, "spectrum.csv"), curves, delimiter=",", fmt="%.4f",
               header="freq_ghz,transistor_s21_db,model_s21_db,transistor_nf_db,model_nf_db",
               comments="")
    return curves


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: spectrum.py RUNS CORNER[,CORNER...] OUT")
    runs, corners, out = sys.argv[1], sys.argv[2].split(","), sys.argv[3]
    lines = []
    for corner in corners:
        folder = os.path.join(out, corner)
        os.makedirs(folder, exist_ok=True)
        sim.progress(f"spectrum: {corner}")
        curves = corner_curves(runs, corner, folder)
        rows = [curves[np.argmin(np.abs(curves[:, 0] - ghz))] for ghz in TABLE_GHZ]
        lines += [f"### {corner}", "",
                  "| GHz | S21, transistors (dB) | S21, model (dB) | NF, transistors (dB) | NF, model (dB) |",
                  "|---|---|---|---|---|"]
        lines += [f"| {row[0]:g} | {row[1]:.2f} | {row[2]:.2f} | {row[3]:.2f} | {row[4]:.2f} |"
                  for row in rows]
        lines.append("")
    sim.write_table(os.path.join(out, "spectrum.md"), lines, "spectrum")


if __name__ == "__main__":
    fit.rfmeas.main_guard(main)
