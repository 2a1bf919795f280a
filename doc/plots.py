#!/usr/bin/env python3
"""RF and trim curves for the README and the datasheet"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import mismatch_stats
import rfmeas

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
IMAGES = pathlib.Path("doc/img")
DATASHEET_SPAN = (50e9, 70e9)
MISMATCH_SAMPLES = 100


def read_sdd(runs, corner):
    path = runs / "sparam" / corner / "sparam.dat"
    rfmeas.progress(f"plots: reading {path}")
    _, freq, vectors = rfmeas.read_wrdata(str(path))
    sdd, _ = rfmeas.mixed_mode(freq, rfmeas.s_matrix(vectors, str(path)))
    return freq, sdd


def read_nf(runs, corner, bench="noise"):
    path = runs / bench / corner / "noise.dat"
    rfmeas.progress(f"plots: reading {path}")
    _, freq, vectors = rfmeas.read_wrdata(str(path))
    return freq, rfmeas.noise_figure_db(rfmeas.need_vector(vectors, "inoise_spectrum", str(path)))


def save(figure, name):
    figure.tight_layout()
    output = IMAGES / name
    figure.savefig(output)
    plt.close(figure)
    rfmeas.progress(f"plots: wrote {output}")


def readme_curves(runs):
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    # plot each corner's Sdd21, Sdd11 and NF
    for corner in CORNERS:
        freq, sdd = read_sdd(runs, corner)
        line, = gain_axis.plot(freq / 1e9, rfmeas.db(sdd[:, 1, 0]), label=f"Sdd21 {corner}")
        gain_axis.plot(freq / 1e9, rfmeas.db(sdd[:, 0, 0]), "--", color=line.get_color())
        freq, nf = read_nf(runs, corner)
        noise_axis.plot(freq / 1e9, nf, label=corner)

    # mark the band and the limits
    gain_axis.axvspan(58, 64, color="0.9")
    gain_axis.axhline(12, color="k", lw=0.6)
    gain_axis.axhline(-8, color="k", lw=0.6)
    gain_axis.set(xlim=(40, 80), ylim=(-30, 25), xlabel="frequency (GHz)", ylabel="dB", title="Sdd21 (solid), Sdd11 (dashed)")
    gain_axis.legend(fontsize=7)
    noise_axis.axhline(7, color="k", lw=0.6)
    noise_axis.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="noise figure, 290 K source")
    noise_axis.legend(fontsize=7)
    save(figure, "rf_corners.png")


def corner_axes(title, ylabel):
    figure, axis = plt.subplots(figsize=(4.6, 3.2), dpi=90)
    axis.axvspan(58, 64, color="0.9")
    axis.set(xlim=(DATASHEET_SPAN[0] / 1e9, DATASHEET_SPAN[1] / 1e9), xlabel="frequency (GHz)", ylabel=ylabel, title=title)
    axis.grid(True, lw=0.3)
    return figure, axis


def read_corners(runs):
    curves = {}
    for corner in CORNERS:
        freq, sdd = read_sdd(runs, corner)
        # the model bench sweeps the transistors' noise from 40 to 80 GHz
        noise_freq, nf = read_nf(runs, corner, bench="model")
        curves[corner] = (freq, sdd, noise_freq, nf)
    return curves


def read_table(path, columns):
    """Columns of a CSV file with a header line, refused when short or garbled."""
    rfmeas.progress(f"plots: reading {path}")
    if not path.is_file():
        raise rfmeas.MeasurementError(f"{path}: file is missing")
    try:
        data = np.genfromtxt(path, delimiter=",", names=True, invalid_raise=True)
    except ValueError as error:
        raise rfmeas.MeasurementError(f"{path}: {error}") from error
    missing = [name for name in columns if data.dtype.names is None or name not in data.dtype.names]
    if missing or data.size < 2:
        raise rfmeas.MeasurementError(f"{path}: needs columns {', '.join(columns)} and two rows at least")
    values = [np.atleast_1d(data[name]) for name in columns]
    if not all(np.isfinite(value).all() for value in values):
        raise rfmeas.MeasurementError(f"{path}: a value is not a number")
    return values


def read_compression(path):
    """Source level and transducer gain of the transistors' compression run."""
    rfmeas.progress(f"plots: reading {path}")
    if not path.is_file():
        raise rfmeas.MeasurementError(f"{path}: file is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise rfmeas.MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise rfmeas.MeasurementError(f"{path}: expected four columns and two rows at least")
    return data[:, 0], data[:, 3]


def read_linearity(folder):
    curves = {}
    for corner in CORNERS:
        transistor = read_compression(folder / "spec" / "model" / corner / "compression.dat")
        single = read_table(folder / "linearity" / corner / "single_tone.csv", ["pin_dbm", "gain_db"])
        two_tone = read_table(folder / "linearity" / corner / "two_tone.csv", ["tone_dbm", "iip3_dbm"])
        curves[corner] = (transistor, single, two_tone)
    return curves


def read_spectrum(folder):
    columns = ["freq_ghz", "transistor_s21_db", "model_s21_db", "transistor_nf_db", "model_nf_db"]
    return {corner: read_table(folder / corner / "spectrum.csv", columns) for corner in CORNERS}


def read_mismatch(values):
    rfmeas.progress(f"plots: reading {values}")
    rows = mismatch_stats.read_samples(str(values))
    table = mismatch_stats.stage_table(rows, MISMATCH_SAMPLES, str(values))
    stages = []
    for (stage, row), (_, mean, sigma, _, _) in zip(mismatch_stats.STAGES, table):
        samples = [rows[row][sample] for sample in range(1, MISMATCH_SAMPLES + 1)]
        stages.append((stage, mean, sigma, samples))
    return stages


def datasheet_rf_curves(curves):
    gain_figure, gain_axis = corner_axes("Sdd21, extracted core", "Sdd21 (dB)")
    match_figure, match_axis = corner_axes("Sdd11, extracted core", "Sdd11 (dB)")
    noise_figure, noise_axis = corner_axes("noise figure, extracted core", "NF (dB)")

    # plot each corner inside the datasheet's span
    for corner, (freq, sdd, noise_freq, nf) in curves.items():
        span = (freq >= DATASHEET_SPAN[0]) & (freq <= DATASHEET_SPAN[1])
        gain_axis.plot(freq[span] / 1e9, rfmeas.db(sdd[span, 1, 0]), label=corner)
        match_axis.plot(freq[span] / 1e9, rfmeas.db(sdd[span, 0, 0]), label=corner)
        span = (noise_freq >= DATASHEET_SPAN[0]) & (noise_freq <= DATASHEET_SPAN[1])
        noise_axis.plot(noise_freq[span] / 1e9, nf[span], label=corner)

    # mark the limits
    gain_axis.axhline(12, color="k", lw=0.8)
    match_axis.axhline(-8, color="k", lw=0.8)
    noise_axis.axhline(7, color="k", lw=0.8)
    noise_axis.set_ylim(0, 8)
    for figure, axis, name in ((gain_figure, gain_axis, "ds_sdd21.png"), (match_figure, match_axis, "ds_sdd11.png"),
                               (noise_figure, noise_axis, "ds_nf.png")):
        axis.legend(fontsize=7)
        save(figure, name)


def mismatch_curves(stages):
    figure, axis = plt.subplots(figsize=(4.6, 3.2), dpi=90)

    # histogram both stages on one set of bins
    bins = np.arange(-6.0, 6.01, 0.5)
    highest = 0
    for stage, mean, sigma, samples in stages:
        counts, _, _ = axis.hist(samples, bins=bins, histtype="step", lw=1.4,
                                 label=f"{stage}: mean {mean:+.2f} %, sigma {sigma:.2f} %")
        highest = max(highest, counts.max())

    # mark the limits
    for limit in (-5, 5):
        axis.axvline(limit, color="k", lw=0.8)
    axis.set_ylim(0, 1.45 * highest)
    axis.set(xlabel="current error after trim (%)", ylabel="samples",
             title=f"{MISMATCH_SAMPLES} mismatch samples at tt, extracted core")
    axis.legend(fontsize=7, loc="upper left")
    save(figure, "ds_stage_currents.png")


def linearity_curves(curves):
    figure, (gain_axis, intercept_axis) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    # transistors' compression points against the model's sweep
    for corner, ((levels, gains), (pin, model_gain), (tone, iip3)) in curves.items():
        line, = gain_axis.plot(pin, model_gain, label=f"model {corner}")
        gain_axis.plot(levels, gains, "o", ms=3.5, color=line.get_color())
        intercept_axis.plot(tone, iip3, marker=".", color=line.get_color(), label=corner)

    gain_axis.set(xlabel="available input power (dBm)", ylabel="transducer gain at 61 GHz (dB)",
                  title="compression: transistors (dots), model (lines)")
    gain_axis.grid(True, lw=0.3)
    gain_axis.legend(fontsize=7)
    intercept_axis.axhline(-10, color="k", lw=0.8)
    intercept_axis.set(xlabel="input power a tone (dBm)", ylabel="IIP3 (dBm)",
                       title="two-tone IIP3 of the model, 60.9 and 61.1 GHz")
    intercept_axis.grid(True, lw=0.3)
    intercept_axis.legend(fontsize=7)
    save(figure, "ds_linearity.png")


def spectrum_curves(curves):
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    # model (dashed) beside the transistors (solid)
    for corner, (freq, transistor_s21, model_s21, transistor_nf, model_nf) in curves.items():
        line, = gain_axis.plot(freq, transistor_s21, label=corner)
        gain_axis.plot(freq, model_s21, "--", color=line.get_color())
        noise_axis.plot(freq, transistor_nf, color=line.get_color(), label=corner)
        noise_axis.plot(freq, model_nf, "--", color=line.get_color())

    for axis in (gain_axis, noise_axis):
        axis.axvspan(58, 64, color="0.9")
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=7)
    gain_axis.set(xlabel="frequency (GHz)", ylabel="Sdd21 (dB)", ylim=(-5, 25),
                  title="Sdd21: transistors (solid), model (dashed)")
    noise_axis.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 14),
                   title="NF: transistors (solid), model (dashed)")
    save(figure, "ds_model_spectrum.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--datasheet", action="store_true", help="write the datasheet's curves instead of the README's")
    parser.add_argument("--runs", default="build/signoff/ditvlna/spec", type=pathlib.Path,
                        help="spec folder of a run that holds the sparam, noise and model benches at the four corners")
    parser.add_argument("--mismatch", default="build/runs/mismatch/spec/values.csv", type=pathlib.Path,
                        help="values.csv of the 100-sample mismatch run (datasheet only)")
    parser.add_argument("--linearity", default="build/runs/linearity", type=pathlib.Path,
                        help="output folder of make linearity (datasheet only)")
    parser.add_argument("--spectrum", default="build/runs/spectrum", type=pathlib.Path,
                        help="output folder of make spectrum (datasheet only)")
    arguments = parser.parse_args()

    if arguments.datasheet:
        # Read every input before drawing, so that a missing file leaves no partial set.
        curves = read_corners(arguments.runs)
        stages = read_mismatch(arguments.mismatch)
        linearity = read_linearity(arguments.linearity)
        spectrum = read_spectrum(arguments.spectrum)
        datasheet_rf_curves(curves)
        mismatch_curves(stages)
        linearity_curves(linearity)
        spectrum_curves(spectrum)
    else:
        readme_curves(arguments.runs)


if __name__ == "__main__":
    rfmeas.main_guard(main)
