#!/usr/bin/env python3
"""Stage-2 figures of the core bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

import rfmeas


def main():
    path = os.path.join(rfmeas.run_dir(), "core.dat")
    rfmeas.progress(f"core_post: reading {path}")
    scale_name, freq, vectors = rfmeas.read_wrdata(path)
    if scale_name != "frequency":
        raise rfmeas.MeasurementError(f"{path}: scale is {scale_name}, not frequency")
    s = rfmeas.s_matrix(vectors, path)
    for name in [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]:
        if not np.iscomplexobj(vectors[name]):
            raise rfmeas.MeasurementError(f"{path}: vector {name} has no imaginary column")
    rfmeas.progress(f"core_post: {len(freq)} points, "
                    f"{freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")

    # pair the ports, B2 first, C2 second
    sdd, _ = rfmeas.mixed_mode(freq, s)

    rfmeas.report("q2_isolation_db", rfmeas.gain_db_at(freq, sdd[:, 0, 1], rfmeas.CENTRE, path))
    rfmeas.report("q2_gain_db", rfmeas.gain_db_at(freq, sdd[:, 1, 0], rfmeas.CENTRE, path))
    rfmeas.report("b2_cap_ff", rfmeas.port_capacitance_ff(freq, sdd, 0, rfmeas.R_DIFF, path))
    rfmeas.report("c2_cap_ff", rfmeas.port_capacitance_ff(freq, sdd, 1, rfmeas.R_DIFF, path))


if __name__ == "__main__":
    rfmeas.main_guard(main)
