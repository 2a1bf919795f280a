#!/usr/bin/env python3
"""Stage-2 figures of the core bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rfmeas


def main():
    path = os.path.join(rfmeas.run_dir(), "core.dat")
    freq, s = rfmeas.read_s_parameters(path, "core_post")

    # pair the ports, B2 first, C2 second
    sdd, _ = rfmeas.mixed_mode(freq, s)

    rfmeas.report("q2_isolation_db", rfmeas.gain_db_at(freq, sdd[:, 0, 1], rfmeas.CENTRE, path))
    rfmeas.report("q2_gain_db", rfmeas.gain_db_at(freq, sdd[:, 1, 0], rfmeas.CENTRE, path))
    rfmeas.report("b2_cap_ff", rfmeas.port_capacitance_ff(freq, sdd, 0, rfmeas.R_DIFF, path))
    rfmeas.report("c2_cap_ff", rfmeas.port_capacitance_ff(freq, sdd, 1, rfmeas.R_DIFF, path))


if __name__ == "__main__":
    rfmeas.main_guard(main)
