#!/usr/bin/env python3
"""Noise figure of the noise bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

import rfmeas


def main():
    path = os.path.join(rfmeas.run_dir(), "noise.dat")
    rfmeas.progress(f"noise_post: reading {path}")
    scale_name, freq, vectors = rfmeas.read_wrdata(path)
    if scale_name != "frequency":
        raise rfmeas.MeasurementError(f"{path}: scale is {scale_name}, not frequency")
    density = rfmeas.need_vector(vectors, "inoise_spectrum", path)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise rfmeas.MeasurementError(f"{path}: inoise_spectrum is not a real density")
    rfmeas.progress(f"noise_post: {len(freq)} points, "
                    f"{freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")

    # take the worst NF in band and the centre value
    nf = rfmeas.noise_figure_db(density)
    nf_db, nf_freq = rfmeas.highest(freq, nf, path, band=rfmeas.BAND)
    nf_61_db = float(nf[rfmeas.need_frequency(freq, rfmeas.CENTRE, path)])

    rfmeas.report("nf_db", nf_db)
    rfmeas.report("nf_61_db", nf_61_db)
    rfmeas.report("nf_max_ghz", nf_freq / 1e9)


if __name__ == "__main__":
    rfmeas.main_guard(main)
