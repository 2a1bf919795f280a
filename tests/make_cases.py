#!/usr/bin/env python3
"""Test inputs for the RF post scripts"""

import math
import os

import numpy as np

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BOLTZMANN = 1.380649e-23
GHZ = 1e9

# Mixed-mode ports d1 d2 c1 c2 from single-ended INP INN OUTP OUTN.
MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / math.sqrt(2)

SPARAM_GRID = np.array([1, 10, 30, 57, 57.5] + list(np.arange(58, 64.01, 0.5))
                       + [64.5, 65, 80, 100, 110]) * GHZ

FLAT_SDD = np.array([[0.2, 0.05], [-4.0, 0.1]])
FLAT_SCC = np.array([[0.5, 0.1], [0.5, 0.3]])


def write_wrdata(path, names, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def single_ended(sdd, scc):
    """Four-port S whose mixed-mode parts are sdd and scc, no mode conversion."""
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[0:2, 0:2] = sdd
    mixed[2:4, 2:4] = scc
    return MIXED.T @ mixed @ MIXED


def write_sparam(name, freq, matrices, drop=None):
    names = ["frequency"]
    columns = [freq]
    for i in range(4):
        for j in range(4):
            vector = f"s_{i + 1}_{j + 1}"
            if vector == drop:
                continue
            values = np.array([matrix[i, j] for matrix in matrices])
            names += [vector, vector]
            columns += [values.real, values.imag]
    path = os.path.join(CASES, name)
    write_wrdata(path, names, columns)
    return path


def tilt(freq, rising):
    """Sdd with |Sdd21| and |Sdd11| sloping across the band and worse outside it."""
    matrices = []
    for index, f in enumerate(freq / GHZ):
        offset = (f - 58) if rising else (64 - f)
        if 58 <= f <= 64:
            s21_db = 10 + 0.2 * offset
            s11_db = -12 + 0.5 * offset
        else:
            s21_db = 20 if index % 2 else 0
            s11_db = -3
        sdd = np.array([[10 ** (s11_db / 20), 0.01], [10 ** (s21_db / 20), 0.1]])
        matrices.append(single_ended(sdd, FLAT_SCC))
    return matrices


def make_sparam():
    flat = [single_ended(FLAT_SDD, FLAT_SCC)] * len(SPARAM_GRID)
    write_sparam("sparam_flat.dat", SPARAM_GRID, flat)
    swapped = [single_ended(FLAT_SCC, FLAT_SDD)] * len(SPARAM_GRID)
    write_sparam("sparam_swapped.dat", SPARAM_GRID, swapped)
    write_sparam("sparam_tilt_up.dat", SPARAM_GRID, tilt(SPARAM_GRID, True))
    write_sparam("sparam_tilt_down.dat", SPARAM_GRID, tilt(SPARAM_GRID, False))

    # damaged copies of the flat case
    write_sparam("sparam_no_s44.dat", SPARAM_GRID, flat, drop="s_4_4")
    keep = np.abs(SPARAM_GRID - 61 * GHZ) > 1
    write_sparam("sparam_no_61ghz.dat", SPARAM_GRID[keep], flat[:int(keep.sum())])
    keep = SPARAM_GRID <= 100 * GHZ
    write_sparam("sparam_short_sweep.dat", SPARAM_GRID[keep], flat[:int(keep.sum())])
    damage("sparam_flat.dat", "sparam_truncated.dat", "truncate")
    damage("sparam_flat.dat", "sparam_garbled.dat", "garble")
    damage("sparam_flat.dat", "sparam_nan.dat", "nan")
    damage("sparam_flat.dat", "sparam_header_only.dat", "header")
    open(os.path.join(CASES, "sparam_empty.dat"), "w").close()


def damage(source, target, how):
    with open(os.path.join(CASES, source)) as handle:
        lines = handle.readlines()
    middle = len(lines) // 2
    if how == "truncate":
        lines[-1] = lines[-1][:len(lines[-1]) // 2] + "\n"
    elif how == "garble":
        fields = lines[middle].split()
        fields[1] = "3.2671x268e-01"
        lines[middle] = " " + "  ".join(fields) + "\n"
    elif how == "nan":
        fields = lines[middle].split()
        fields[5] = "nan"
        lines[middle] = " " + "  ".join(fields) + "\n"
    elif how == "header":
        lines = lines[:1]
    with open(os.path.join(CASES, target), "w") as handle:
        handle.writelines(lines)


def excess(freq, rising):
    """F - 1 rising or falling from 1 to 2 across the band, 10 outside it."""
    values = []
    for f in freq / GHZ:
        if 58 <= f <= 64:
            values.append(1 + ((f - 58) if rising else (64 - f)) / 6)
        else:
            values.append(10.0)
    return np.array(values)


def make_noise():
    freq = np.array([57.0] + list(np.linspace(58, 64, 25)) + [65.0]) * GHZ
    unit = 4 * BOLTZMANN * 290 * 100
    path = os.path.join(CASES, "noise_3db.dat")
    write_wrdata(path, ["frequency", "inoise_spectrum"],
                 [freq[1:-1], np.full(25, math.sqrt(unit))])
    for name, rising in (("noise_rising.dat", True), ("noise_falling.dat", False)):
        density = np.sqrt(unit * excess(freq, rising))
        write_wrdata(os.path.join(CASES, name), ["frequency", "inoise_spectrum"],
                     [freq, density])
    write_wrdata(os.path.join(CASES, "noise_no_inoise.dat"), ["frequency", "onoise_spectrum"],
                 [freq, np.full(len(freq), 1e-9)])
    band = freq[1:-1]
    write_wrdata(os.path.join(CASES, "noise_no_64ghz.dat"), ["frequency", "inoise_spectrum"],
                 [band[:-1], np.full(24, math.sqrt(unit))])
    damage("noise_3db.dat", "noise_garbled.dat", "garble")


def tone_time(periods, frequency=61 * GHZ, start=7.5e-6):
    """Uneven steps of 0.2 and 0.35 ps, as an adaptive transient gives."""
    stop = start + periods / frequency
    steps = [start]
    index = 0
    while steps[-1] < stop:
        steps.append(steps[-1] + (0.2e-12 if index % 2 else 0.35e-12))
        index += 1
    return np.array(steps)


def make_tone():
    omega = 2 * math.pi * 61 * GHZ
    time = tone_time(10)
    vsrc = 2e-3 * np.cos(omega * time + 0.3)
    vout = 4e-3 * np.cos(omega * time - 1.1) + 1e-4
    write_wrdata(os.path.join(CASES, "tone_12db.dat"), ["time", "vout", "vsrc"],
                 [time, vout, vsrc])
    write_wrdata(os.path.join(CASES, "tone_loss.dat"), ["time", "vout", "vsrc"],
                 [time, 1e-3 * np.cos(omega * time + 2.0), 4e-3 * np.cos(omega * time)])

    # a 5 % third harmonic still fits, a 20 % one does not
    for name, level in (("tone_harmonic_5pct.dat", 0.05), ("tone_harmonic_20pct.dat", 0.2)):
        distorted = vout + level * 4e-3 * np.cos(3 * omega * time)
        write_wrdata(os.path.join(CASES, name), ["time", "vout", "vsrc"],
                     [time, distorted, vsrc])

    short = tone_time(3)
    write_wrdata(os.path.join(CASES, "tone_short.dat"), ["time", "vout", "vsrc"],
                 [short, 4e-3 * np.cos(omega * short), 2e-3 * np.cos(omega * short)])
    write_wrdata(os.path.join(CASES, "tone_no_vsrc.dat"), ["time", "vout"], [time, vout])


# Stage-2 pair of the core bench: (conductance, capacitance) of each pin to ground,
# capacitances between the pins of a pair, Cbc of each side, the neutralising
# capacitance of each side and gm
CORE_PAIR = {"g_base": 20e-3, "c_base": 40e-15, "c_bases": 5e-15,
             "g_collector": 5e-3, "c_collector": 30e-15, "c_collectors": 3e-15,
             "c_bc": 10e-15, "c_neutral": 8e-15, "gm": 0.1}


def core_admittance(f, pair):
    """Nodal Y of the pair on ports B2P, B2N, C2P, C2N."""
    omega = 2 * math.pi * f
    y = np.zeros((4, 4), dtype=complex)

    def branch(a, b, value):
        y[a, a] += value
        y[b, b] += value
        y[a, b] -= value
        y[b, a] -= value

    for node in (0, 1):
        y[node, node] += pair["g_base"] + 1j * omega * pair["c_base"]
    for node in (2, 3):
        y[node, node] += pair["g_collector"] + 1j * omega * pair["c_collector"]
    branch(0, 1, 1j * omega * pair["c_bases"])
    branch(2, 3, 1j * omega * pair["c_collectors"])
    branch(0, 2, 1j * omega * pair["c_bc"])
    branch(1, 3, 1j * omega * pair["c_bc"])
    branch(0, 3, 1j * omega * pair["c_neutral"])
    branch(1, 2, 1j * omega * pair["c_neutral"])
    y[2, 0] += pair["gm"]
    y[3, 1] += pair["gm"]
    return y


def admittance_to_s(y, z0=50.0):
    unit = np.eye(len(y))
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def make_core():
    neutral = [admittance_to_s(core_admittance(f, CORE_PAIR)) for f in SPARAM_GRID]
    write_sparam("core_neutral.dat", SPARAM_GRID, neutral)
    one_side = dict(CORE_PAIR, c_neutral=4e-15)
    write_sparam("core_half_neutral.dat", SPARAM_GRID,
                 [admittance_to_s(core_admittance(f, one_side)) for f in SPARAM_GRID])

    # damaged copies of the neutral case
    keep = np.abs(SPARAM_GRID - 61 * GHZ) > 1
    write_sparam("core_no_61ghz.dat", SPARAM_GRID[keep], neutral[:int(keep.sum())])
    write_sparam("core_no_s12.dat", SPARAM_GRID, neutral, drop="s_1_2")
    damage("core_neutral.dat", "core_garbled.dat", "garble")


# Collector currents of the core bench's bias point (A): stage 1, stage 2, replica, Qm.
# With the replica at 4 mA the unit current is 0.5 mA.
CORE_BIAS = {
    "core_bias_stage1_high.dat": (1.010e-3, 9.960e-3, 4.0e-3),    # +1.0 % and -0.4 %
    "core_bias_stage2_high.dat": (0.997e-3, 10.080e-3, 4.0e-3),   # -0.3 % and +0.8 %
    "core_bias_stage1_low.dat": (0.988e-3, 10.040e-3, 4.0e-3),    # -1.2 % and +0.4 %
}


def write_bias(name, names, rows):
    write_wrdata(os.path.join(CASES, name), ["v-sweep"] + names,
                 [np.array(column) for column in zip(*rows)])


def make_core_bias():
    names = ["stage1", "stage2", "replica", "qm"]
    for name, (stage1, stage2, replica) in CORE_BIAS.items():
        write_bias(name, names, [(1.0, stage1, stage2, replica, 0.5e-3)])

    # damaged copies
    stage1, stage2, replica = CORE_BIAS["core_bias_stage1_high.dat"]
    write_bias("core_bias_no_replica.dat", ["stage1", "stage2", "qm"], [(1.0, stage1, stage2, 0.5e-3)])
    write_bias("core_bias_two_points.dat", names,
               [(1.0, stage1, stage2, replica, 0.5e-3), (1.1, stage1, stage2, replica, 0.5e-3)])
    write_bias("core_bias_dead_replica.dat", names, [(1.0, stage1, stage2, 0.0, 0.5e-3)])
    damage("core_bias_stage1_high.dat", "core_bias_garbled.dat", "garble")


def make_example():
    """Two rows as ngspice 45 wrote them, for the column pairing."""
    with open(os.path.join(CASES, "wrdata_example.dat"), "w") as handle:
        handle.write(
            " frequency       s_1_1           s_1_1           s_1_2           s_1_2    \n"
            " 1.00000000e+09  3.26712268e-01 -6.70675720e-04  6.40612291e-01 -1.31505043e-03\n"
            " 5.55000000e+10  3.22527189e-01 -3.67456941e-02  6.32406252e-01 -7.20503806e-02\n")


def main():
    os.makedirs(CASES, exist_ok=True)
    print(f"make_cases: writing into {CASES}")
    make_example()
    make_sparam()
    make_noise()
    make_tone()
    make_core()
    make_core_bias()
    print("make_cases: done")


if __name__ == "__main__":
    main()
