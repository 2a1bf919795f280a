#!/usr/bin/env python3
"""Tone gain of the top bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

import rfmeas


def main():
    path = os.path.join(rfmeas.run_dir(), "tone.dat")
    rfmeas.progress(f"tone_post: reading {path}")
    scale_name, time, vectors = rfmeas.read_wrdata(path)
    if scale_name != "time":
        raise rfmeas.MeasurementError(f"{path}: scale is {scale_name}, not time")
    vout = rfmeas.need_vector(vectors, "vout", path)
    vsrc = rfmeas.need_vector(vectors, "vsrc", path)
    if np.iscomplexobj(vout) or np.iscomplexobj(vsrc):
        raise rfmeas.MeasurementError(f"{path}: a transient vector is complex")
    rfmeas.progress(f"tone_post: {len(time)} points over {(time[-1] - time[0]) * 1e12:.1f} ps")

    # fit both tones at the centre frequency
    gain_db = rfmeas.tone_gain_db(time, vout, vsrc, rfmeas.CENTRE, path)
    rfmeas.report("gain_db", gain_db)


if __name__ == "__main__":
    rfmeas.main_guard(main)
