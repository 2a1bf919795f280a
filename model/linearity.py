#!/usr/bin/env python3
"""Compression and intercept of the model over input power"""

import json
import os
import sys

import numpy as np

import fit
import sim

SINGLE_FROM = -40
SINGLE_PAST_P1DB = 5
# Harmonics of a hard-driven tone are real, so the fundamental fit allows more of them.
SINGLE_RESIDUAL = 0.3
SINGLE_STOP = 0.6e-9
SINGLE_PERIODS = 10
TWO_TONE_DBM = [-45, -40, -35, -30, -25]
TONES = (60.9e9, 61.1e9)
TONE_PERIOD = 10e-9
TONE_SETTLE = 1e-9
STEP = 0.25e-12


def load_run(runs, corner):
    path = os.path.join(runs, "spec", "model", corner, "model.json")
    if not os.path.isfile(path):
        raise fit.MeasurementError(f"{path} is missing; the model bench did not finish at {corner}")
    with open(path) as handle:
        return json.load(handle)


def single_tone(folder, params, levels):
    """Transducer gain of the model at each level."""
    outputs = [f"single_{index}.dat" for index in range(len(levels))]
    sim.run_deck(folder, "single", sim.tone_deck(params, [fit.rfmeas.CENTRE], levels,
                                                 SINGLE_STOP, STEP, "single"), outputs)
    gains = []
    for output in outputs:
        path = os.path.join(folder, output)
        time, vout, vsrc = sim.read_tone(path)
        out = fit.tone_amplitude(time, vout, fit.rfmeas.CENTRE, path, SINGLE_PERIODS,
                                 max_residual=SINGLE_RESIDUAL)
        source = fit.tone_amplitude(time, vsrc, fit.rfmeas.CENTRE, path, SINGLE_PERIODS)
        gains.append(20 * np.log10(2 * out / source))
    return np.array(gains)


def two_tone(folder, params):
    """Per-tone IIP3 of the model at each level of TWO_TONE_DBM."""
    outputs = [f"two_tone_{index}.dat" for index in range(len(TWO_TONE_DBM))]
    sim.run_deck(folder, "two_tone", sim.tone_deck(params, TONES, TWO_TONE_DBM,
                                                   TONE_SETTLE + TONE_PERIOD, STEP, "two_tone"), outputs)
    values = []
    for level, output in zip(TWO_TONE_DBM, outputs):
        path = os.path.join(folder, output)
        time, vout, _ = sim.read_tone(path)
        values.append(fit.two_tone_iip3(time, vout, *TONES, level, TONE_PERIOD, path))
    return np.array(values)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: linearity.py RUNS CORNER[,CORNER...]")
    runs, corners = sys.argv[1], sys.argv[2].split(",")
    rows = []
    for corner in corners:
        run = load_run(runs, corner)
        folder = os.path.join(runs, "linearity", corner)
        os.makedirs(folder, exist_ok=True)
        sim.write_spiceinit(folder, with_kit=False)

        levels = list(range(SINGLE_FROM, round(run["transistors"]["p1db_dbm"]) + SINGLE_PAST_P1DB + 1))
        sim.progress(f"linearity: {corner}, single tone from {levels[0]} to {levels[-1]} dBm")
        gains = single_tone(folder, run["params"], levels)
        p1db = fit.p1db(levels, gains)
        np.savetxt(os.path.join(folder, "single_tone.csv"), np.column_stack([levels, gains]),
                   delimiter=",", header="pin_dbm,gain_db", comments="", fmt="%.4f")

        sim.progress(f"linearity: {corner}, two tones over {len(TWO_TONE_DBM)} levels")
        iip3 = two_tone(folder, run["params"])
        np.savetxt(os.path.join(folder, "two_tone.csv"), np.column_stack([TWO_TONE_DBM, iip3]),
                   delimiter=",", header="tone_dbm,iip3_dbm", comments="", fmt="%.4f")
        rows.append((corner, run["transistors"]["p1db_dbm"], p1db, iip3[0], iip3[-1],
                     run["model"]["iip3_dbm"]))

    table = ["| Corner | P1dB, transistors (dBm) | P1dB, model (dBm) | "
             f"IIP3, model at {TWO_TONE_DBM[0]} dBm a tone (dBm) | "
             f"IIP3, model at {TWO_TONE_DBM[-1]} dBm a tone (dBm) | IIP3, model bench (dBm) |",
             "|---|---|---|---|---|---|"]
    table += [f"| {corner} | {values[0]:.2f} | {values[1]:.2f} | {values[2]:.2f} | {values[3]:.2f} | "
              f"{values[4]:.2f} |" for corner, *values in rows]
    sim.write_table(os.path.join(runs, "linearity.md"), table, "linearity")


if __name__ == "__main__":
    fit.rfmeas.main_guard(main)
