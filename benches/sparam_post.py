#!/usr/bin/env python3
"""S-parameter figures of the sparam bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rfmeas


def main():
    path = os.path.join(rfmeas.run_dir(), "sparam.dat")
    freq, s = rfmeas.read_s_parameters(path, "sparam_post")

    # convert to mixed mode
    sdd, scc = rfmeas.mixed_mode(freq, s)
    sdd11, sdd21 = sdd[:, 0, 0], sdd[:, 1, 0]
    scc21 = scc[:, 1, 0]

    # take gain and match in band
    s21_db = rfmeas.gain_db_at(freq, sdd21, rfmeas.CENTRE, path)
    s21_58_db = rfmeas.gain_db_at(freq, sdd21, rfmeas.BAND[0], path)
    s21_64_db = rfmeas.gain_db_at(freq, sdd21, rfmeas.BAND[1], path)
    s21_min_db = rfmeas.lowest_db(freq, sdd21, path)
    ripple_db = rfmeas.ripple_db(freq, sdd21, path)
    s11_db = rfmeas.worst_db(freq, sdd11, path)
    cmrr_db = rfmeas.cmrr_db(freq, sdd21, scc21, path)

    # scan stability over the whole sweep
    k, delta = rfmeas.rollett(sdd)
    k_min, k_min_freq = rfmeas.lowest(freq, k, path)
    delta_max, _ = rfmeas.highest(freq, delta, path)
    cm_mu_min, cm_mu_freq = rfmeas.lowest(freq, rfmeas.mu(scc), path)
    cm_k, _ = rfmeas.rollett(scc)
    cm_k_min, _ = rfmeas.lowest(freq, cm_k, path)

    rfmeas.report("s21_db", s21_db)
    rfmeas.report("ripple_db", ripple_db)
    rfmeas.report("s11_db", s11_db)
    rfmeas.report("k_min", k_min)
    rfmeas.report("delta_max", delta_max)
    rfmeas.report("cm_mu_min", cm_mu_min)
    rfmeas.report("cmrr_db", cmrr_db)
    rfmeas.report("s21_58_db", s21_58_db)
    rfmeas.report("s21_64_db", s21_64_db)
    rfmeas.report("s21_min_db", s21_min_db)
    rfmeas.report("k_min_ghz", k_min_freq / 1e9)
    rfmeas.report("cm_mu_min_ghz", cm_mu_freq / 1e9)
    rfmeas.report("cm_k_min", cm_k_min)


if __name__ == "__main__":
    rfmeas.main_guard(main)
