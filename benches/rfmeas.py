"""RF measurements for the ditvlna benches"""

import math
import os
import sys

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
R_DIFF = 2 * Z0
BAND = (58e9, 64e9)
CENTRE = 61e9
STABILITY_SPAN = (1e9, 110e9)

# Frequencies closer than this fraction count as the same point.
FREQ_MATCH = 1e-6


class MeasurementError(Exception):
    pass


def run_dir():
    return os.environ.get("SIGNOFF_DIR") or "."


def progress(message):
    print(message, file=sys.stderr, flush=True)


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale_name, scale, vectors). A name written twice in a row is a
    complex vector (real, then imaginary column).
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header = lines[0]
    if any(_is_number(name) for name in header):
        raise MeasurementError(f"{path}: first line is not a header of vector names")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    # parse every row, each exactly one value a column
    data = np.empty((len(rows), len(header)))
    for index, fields in enumerate(rows):
        line_number = index + 2
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {line_number} has {len(fields)} values, "
                f"the header names {len(header)} (truncated or garbled)")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {line_number} is not numeric") from None
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasurementError(f"{path}: line {bad} holds NaN or infinity")

    # pair the columns into vectors
    scale_name = header[0].lower()
    scale = data[:, 0]
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column].lower()
        if name in vectors:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        if column + 1 < len(header) and header[column + 1].lower() == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: {scale_name} does not rise steadily")
    return scale_name, scale, vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def need_vector(vectors, name, path):
    if name not in vectors:
        raise MeasurementError(f"{path}: vector {name} is missing")
    return vectors[name]


def need_frequency(freq, target, path):
    """Index of the sweep point at target, which must be on the grid."""
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > FREQ_MATCH * target:
        raise MeasurementError(f"{path}: no point at {target / 1e9:g} GHz")
    return index


def band_mask(freq, band, path):
    """Points from band[0] to band[1], both ends included and both on the grid."""
    low = need_frequency(freq, band[0], path)
    high = need_frequency(freq, band[1], path)
    mask = np.zeros(len(freq), dtype=bool)
    mask[low:high + 1] = True
    return mask


# S-parameters

def s_matrix(vectors, path):
    """Four-port S from the vectors s_i_j (ports 1 INP, 2 INN, 3 OUTP, 4 OUTN)."""
    count = None
    s = None
    for i in range(4):
        for j in range(4):
            values = need_vector(vectors, f"s_{i + 1}_{j + 1}", path)
            if s is None:
                count = len(values)
                s = np.zeros((count, 4, 4), dtype=complex)
            s[:, i, j] = values
    return s


def read_s_parameters(path, tag):
    """Frequency and the 4 x 4 S matrix from a wrdata file of complex s_i_j vectors."""
    progress(f"{tag}: reading {path}")
    scale_name, freq, vectors = read_wrdata(path)
    if scale_name != "frequency":
        raise MeasurementError(f"{path}: scale is {scale_name}, not frequency")
    s = s_matrix(vectors, path)
    for name in [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]:
        if not np.iscomplexobj(vectors[name]):
            raise MeasurementError(f"{path}: vector {name} has no imaginary column")
    progress(f"{tag}: {len(freq)} points, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    return freq, s


def mixed_mode(freq, s):
    """Differential and common-mode two-ports (Sdd, Scc) of a 50 ohm four-port.

    scikit-rf pairs ports (1, 2) and (3, 4), and its mixed-mode ports come out
    as d1, d2, c1, c2 with 100 ohm and 25 ohm references.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0)
    network.se2gmm(p=2)
    mixed = network.s
    return mixed[:, 0:2, 0:2], mixed[:, 2:4, 2:4]


def determinant(s2):
    return s2[:, 0, 0] * s2[:, 1, 1] - s2[:, 0, 1] * s2[:, 1, 0]


def rollett(s2):
    """Rollett K and |Delta| of a two-port, per point."""
    delta = determinant(s2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def mu(s2):
    """Edwards-Sinsky mu of a two-port, per point."""
    delta = determinant(s2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def db(values):
    return 20 * np.log10(np.abs(values))


def gain_db_at(freq, s21, target, path):
    return float(db(s21[need_frequency(freq, target, path)]))


def ripple_db(freq, s21, path, band=BAND):
    """Highest minus lowest |S21| in dB over band, ends included."""
    gain = db(s21[band_mask(freq, band, path)])
    return float(gain.max() - gain.min())


def worst_db(freq, values, path, band=BAND):
    """Highest |values| in dB over band, ends included."""
    return float(db(values[band_mask(freq, band, path)]).max())


def lowest_db(freq, values, path, band=BAND):
    """Lowest |values| in dB over band, ends included."""
    return float(db(values[band_mask(freq, band, path)]).min())


def lowest(freq, values, path, band=STABILITY_SPAN):
    """Lowest value over band and the frequency where it occurs."""
    mask = band_mask(freq, band, path)
    index = int(np.argmin(values[mask]))
    return float(values[mask][index]), float(freq[mask][index])


def highest(freq, values, path, band=STABILITY_SPAN):
    mask = band_mask(freq, band, path)
    index = int(np.argmax(values[mask]))
    return float(values[mask][index]), float(freq[mask][index])


def port_capacitance_ff(freq, s2, port, z0, path, target=CENTRE):
    """Im(Y)/omega in fF at one port of a two-port, with the other port shorted.

    On a differential two-port from mixed_mode (z0 = R_DIFF) this is the
    capacitance between the two pins plus half of each pin's capacitance to ground.
    """
    index = need_frequency(freq, target, path)
    admittance = skrf.network.s2y(s2[index:index + 1], z0=z0)[0]
    return float(admittance[port, port].imag / (2 * math.pi * freq[index]) * 1e15)


def cmrr_db(freq, sdd21, scc21, path, target=CENTRE):
    index = need_frequency(freq, target, path)
    return float(20 * math.log10(abs(sdd21[index]) / abs(scc21[index])))


# Noise

def noise_figure_db(vn):
    """NF from noise density referred to the differential source EMF (V/sqrt(Hz))."""
    factor = 1 + np.asarray(vn) ** 2 / (4 * BOLTZMANN * T0 * R_DIFF)
    return 10 * np.log10(factor)


# Transient tone

def fit_tone(time, values, frequency):
    """Least-squares fit of a sine at a known frequency plus an offset.

    Samples are weighted by the time they span, because ngspice steps are
    uneven. Returns the complex peak amplitude (values ~ Re(A exp(j w t)) + c)
    and the RMS residual.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    omega = 2 * math.pi * frequency
    span = np.empty_like(time)
    span[1:-1] = (time[2:] - time[:-2]) / 2
    span[0] = (time[1] - time[0]) / 2
    span[-1] = (time[-1] - time[-2]) / 2
    weight = np.sqrt(span / span.sum())

    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    coeff, *_ = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)
    residual = values - basis @ coeff
    rms = float(np.sqrt(np.sum(span * residual ** 2) / span.sum()))
    return complex(coeff[0], -coeff[1]), rms


def tone_gain_db(time, vout, vsrc, frequency, path, min_periods=5, max_residual=0.1):
    """Transducer gain 20 log10(2 |Vout| / |Vsrc|) with Vsrc the source EMF."""
    periods = (time[-1] - time[0]) * frequency
    if periods < min_periods:
        raise MeasurementError(
            f"{path}: {periods:.2f} periods of {frequency / 1e9:g} GHz, "
            f"at least {min_periods} needed")
    amplitudes = {}
    for name, values in (("vout", vout), ("vsrc", vsrc)):
        amplitude, rms = fit_tone(time, values, frequency)
        if abs(amplitude) == 0 or rms > max_residual * abs(amplitude):
            raise MeasurementError(
                f"{path}: {name} is not a clean {frequency / 1e9:g} GHz tone "
                f"(residual {rms:.3g} against amplitude {abs(amplitude):.3g})")
        amplitudes[name] = abs(amplitude)
    return float(20 * math.log10(2 * amplitudes["vout"] / amplitudes["vsrc"]))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main_guard(function):
    """Run a post script's main and turn a measurement error into exit 1."""
    try:
        function()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
