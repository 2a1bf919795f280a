"""Fit of the behavioural model to the transistors"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CLOAD = 30e-15
FIT_BAND = rfmeas.BAND

# compression of the describing function at the 1 dB point
ONE_DB = 1 - 10 ** (-1 / 20)


def dbm(power_w):
    return 10 * math.log10(power_w / 1e-3)


def available_dbm(emf_amplitude):
    """Available power of a differential EMF of this peak amplitude behind R_DIFF."""
    return dbm(emf_amplitude ** 2 / (8 * rfmeas.R_DIFF))


def emf_amplitude(power_dbm):
    return math.sqrt(8 * rfmeas.R_DIFF * 1e-3 * 10 ** (power_dbm / 10))


def input_division(rin):
    """Input-port voltage over source EMF for the model's resistive input."""
    return rin / (rin + rfmeas.R_DIFF)


# Small signal

def resonator(freq, f0, q):
    freq = np.asarray(freq, dtype=float)
    return 1 / (1 + 1j * q * (freq / f0 - f0 / freq))


def load_impedance(freq, cload=CLOAD):
    return 1 / (1 / rfmeas.R_DIFF + 2j * math.pi * np.asarray(freq, dtype=float) * cload)


def model_sdd21(freq, params, cload=CLOAD):
    """Sdd21 of the model between a 100 ohm source and 100 ohm || cload."""
    load = load_impedance(freq, cload)
    return (2 * input_division(params["rin"]) * params["gain"]
            * resonator(freq, params["f0"], params["q"]) * load / (load + params["rout"]))


def port_impedance(s11):
    return rfmeas.R_DIFF * (1 + s11) / (1 - s11)


def input_resistance(freq, sdd11, path, target=rfmeas.CENTRE):
    """Real part of the differential input impedance at target."""
    value = float(port_impedance(sdd11[rfmeas.need_frequency(freq, target, path)]).real)
    if not value > 0:
        raise MeasurementError(f"{path}: input resistance {value:.3g} ohm is not positive")
    return value


def output_resistance(freq, sdd22, path, cload=CLOAD, target=rfmeas.CENTRE):
    """Output resistance at target with the bench's load capacitance taken off."""
    index = rfmeas.need_frequency(freq, target, path)
    admittance = 1 / port_impedance(sdd22[index]) - 2j * math.pi * freq[index] * cload
    if not admittance.real > 0:
        raise MeasurementError(f"{path}: output conductance {admittance.real:.3g} S is not positive")
    return float(1 / admittance.real)


def band_edges(freq, response_db, reference_db, path, span_db=3, target=rfmeas.CENTRE):
    """Frequencies either side of target where the response first falls span_db below reference_db.

    Each edge is interpolated between the two sweep points around it.
    """
    floor = reference_db - span_db
    centre = rfmeas.need_frequency(freq, target, path)
    if response_db[centre] < floor:
        raise MeasurementError(f"{path}: the response at {target / 1e9:g} GHz is already "
                               f"{span_db:g} dB down")
    edges = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < len(freq) and response_db[index + step] >= floor:
            index += step
        outside = index + step
        if not 0 <= outside < len(freq):
            raise MeasurementError(f"{path}: the response does not fall {span_db:g} dB "
                                   f"below its peak inside the sweep")
        fraction = (response_db[index] - floor) / (response_db[index] - response_db[outside])
        edges.append(freq[index] + fraction * (freq[outside] - freq[index]))
    return edges[0], edges[1]


def fit_resonator(freq, sdd21, rin, rout, path, band=FIT_BAND):
    """f0, Q and peak gain of the model's resonator from |Sdd21|.

    The transistors' response is flat over 58 to 64 GHz, where a least-squares
    fit leaves Q undetermined. f0 and Q are therefore taken from the 3 dB edges
    of the response with the load's own roll-off divided out (f0 = sqrt(fL fH),
    Q = f0 / (fH - fL), both exact for one resonator), and the gain is set by
    least squares on |Sdd21| in dB over band.
    """
    in_band = rfmeas.band_mask(freq, band, path)
    params = {"rin": rin, "rout": rout, "f0": rfmeas.CENTRE, "q": 1e-9, "gain": 1.0}
    response_db = rfmeas.db(sdd21) - rfmeas.db(model_sdd21(freq, params))
    low, high = band_edges(freq, response_db, response_db[in_band].max(), path)
    f0 = math.sqrt(low * high)
    q = f0 / (high - low)

    # gain over the band, a constant offset in dB
    params.update(f0=f0, q=q)
    offset = (rfmeas.db(model_sdd21(freq[in_band], params)) - rfmeas.db(sdd21[in_band])).mean()
    params["gain"] = 10 ** (-offset / 20)
    residual = rfmeas.db(model_sdd21(freq[in_band], params)) - rfmeas.db(sdd21[in_band])
    return {"f0": float(f0), "q": float(q), "gain": float(params["gain"]),
            "fit_rms_db": float(np.sqrt(np.mean(residual ** 2))),
            "passband": (float(low), float(high))}


# Noise

def noise_density(nf_db, rin):
    """Input-port noise voltage density (V/sqrt(Hz)) that gives nf_db from the 100 ohm source."""
    factor = 10 ** (nf_db / 10)
    if not factor >= 1:
        raise MeasurementError(f"noise figure {nf_db:.3g} dB is below 0 dB")
    emf_density = math.sqrt((factor - 1) * 4 * rfmeas.BOLTZMANN * rfmeas.T0 * rfmeas.R_DIFF)
    return emf_density * input_division(rin)


# Compression

def tone_amplitude(time, values, frequency, path, periods, max_residual=0.1):
    """Peak amplitude of the tone over the last whole periods of a transient."""
    time = np.asarray(time, dtype=float)
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasurementError(f"{path}: shorter than {periods} periods of {frequency / 1e9:g} GHz")
    window = time >= start
    amplitude, rms = rfmeas.fit_tone(time[window], np.asarray(values)[window], frequency)
    if abs(amplitude) == 0 or rms > max_residual * abs(amplitude):
        raise MeasurementError(f"{path}: not a clean {frequency / 1e9:g} GHz tone "
                               f"(residual {rms:.3g} against amplitude {abs(amplitude):.3g})")
    return abs(amplitude)


def fit_cubic(amplitude, gain, limit_db=1.0):
    """Small-signal gain and c3 from gain = g0 (1 - 3/4 c3 A^2).

    Only levels up to limit_db of compression against the smallest level are
    fitted, and at least three are needed, one of them compressed by at least
    a third of limit_db.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(amplitude) != len(gain) or len(amplitude) < 3:
        raise MeasurementError("compression fit needs at least three levels")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain))
            and np.all(amplitude > 0) and np.all(gain > 0)):
        raise MeasurementError("compression levels hold a zero, negative or missing value")
    order = np.argsort(amplitude)
    amplitude, gain = amplitude[order], gain[order]

    compression_db = 20 * np.log10(gain[0] / gain)
    used = np.abs(compression_db) <= limit_db
    if used.sum() < 3 or np.abs(compression_db[used]).max() < limit_db / 3:
        raise MeasurementError(
            f"compression fit: {used.sum()} levels within {limit_db:g} dB, "
            f"largest {np.abs(compression_db).max():.2f} dB; the levels do not reach compression")

    # straight line of gain against A^2
    slope, intercept = np.polyfit(amplitude[used] ** 2, gain[used], 1)
    c3 = -slope / intercept * 4 / 3
    return float(intercept), float(c3)


def p1db(power_dbm, gain_db):
    """Input power at which the gain has fallen 1 dB below that of the lowest power."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(power_dbm) != len(gain_db) or len(power_dbm) < 2:
        raise MeasurementError("P1dB needs at least two levels")
    if not (np.all(np.isfinite(power_dbm)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("P1dB levels hold a missing value")
    order = np.argsort(power_dbm)
    power_dbm, gain_db = power_dbm[order], gain_db[order]
    drop = gain_db[0] - gain_db
    beyond = np.nonzero(drop >= 1)[0]
    if len(beyond) == 0:
        raise MeasurementError(f"P1dB: gain falls by {drop.max():.2f} dB at most, not 1 dB")
    high = beyond[0]
    low = high - 1
    fraction = (1 - drop[low]) / (drop[high] - drop[low])
    return float(power_dbm[low] + fraction * (power_dbm[high] - power_dbm[low]))


def iip3_from_cubic(c3, rin):
    """Per-tone available IIP3 (dBm) of y = x - c3 x^3 behind the model's input division."""
    if not c3 != 0:
        raise MeasurementError("IIP3 of a zero cubic term is unbounded")
    amplitude = math.sqrt(4 / (3 * abs(c3)))
    return available_dbm(amplitude / input_division(rin))


def p1db_from_cubic(c3, rin):
    if not c3 > 0:
        raise MeasurementError("an expanding cubic term has no 1 dB compression point")
    amplitude = math.sqrt(ONE_DB * 4 / (3 * c3))
    return available_dbm(amplitude / input_division(rin))


# Two tones

def spectrum_amplitudes(time, values, frequencies, period, path):
    """Peak amplitudes at frequencies from an FFT over the last whole common period.

    The transient is interpolated onto an even grid first, because ngspice's
    steps are uneven. Every frequency must fall on a bin of the window.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[-1] - time[0] < period:
        raise MeasurementError(f"{path}: {(time[-1] - time[0]) * 1e9:.3g} ns is shorter "
                               f"than one common period of {period * 1e9:.3g} ns")
    steps = np.diff(time)
    count = int(2 ** math.ceil(math.log2(period / steps[steps > 0].min() + 1)))
    count = min(max(count, 4096), 2 ** 20)
    grid = time[-1] - period + np.arange(count) * period / count
    spectrum = np.fft.rfft(np.interp(grid, time, values)) * 2 / count
    amplitudes = []
    for frequency in frequencies:
        bin_float = frequency * period
        index = int(round(bin_float))
        if abs(bin_float - index) > 1e-6 or index >= len(spectrum):
            raise MeasurementError(f"{path}: {frequency / 1e9:g} GHz is not on a bin "
                                   f"of a {period * 1e9:.3g} ns window")
        amplitudes.append(float(abs(spectrum[index])))
    return amplitudes


def two_tone_iip3(time, vout, f1, f2, tone_dbm, period, path):
    """Per-tone input IP3 (dBm) from the output spectrum, the lower of the two sides."""
    low_im3, high_im3 = 2 * f1 - f2, 2 * f2 - f1
    tone1, tone2, im_low, im_high = spectrum_amplitudes(
        time, vout, [f1, f2, low_im3, high_im3], period, path)
    if min(tone1, tone2) <= 0 or min(im_low, im_high) <= 0:
        raise MeasurementError(f"{path}: a tone or intermodulation product is missing")
    lower = tone_dbm + 10 * math.log10(tone1 / im_low)
    upper = tone_dbm + 10 * math.log10(tone2 / im_high)
    return float(min(lower, upper))
