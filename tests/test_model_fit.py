"""Behavioural model fit tests"""

import importlib.util
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import sim  # noqa: E402

rfmeas = fit.rfmeas
GHZ = 1e9
SWEEP = np.arange(4, 441) * 0.25 * GHZ

RESONATORS = [
    {"rin": 70.0, "rout": 160.0, "f0": 64 * GHZ, "q": 1.2, "gain": 30.0},
    {"rin": 130.0, "rout": 60.0, "f0": 59 * GHZ, "q": 2.5, "gain": 12.0},
]


def log(message):
    print(f"  model fit: {message}", flush=True)


def port_reflection(impedance):
    return (impedance - rfmeas.R_DIFF) / (impedance + rfmeas.R_DIFF)


# Resonator and ports

@pytest.mark.parametrize("params", RESONATORS)
def test_resonator_is_recovered(params):
    sdd21 = fit.model_sdd21(SWEEP, params)
    result = fit.fit_resonator(SWEEP, sdd21, params["rin"], params["rout"], "synthetic")
    log(f"f0 {result['f0'] / GHZ:.3f} GHz, Q {result['q']:.3f}, gain {result['gain']:.3f}")
    assert result["f0"] == pytest.approx(params["f0"], rel=1e-3)
    # edges interpolated on a 0.25 GHz grid
    assert result["q"] == pytest.approx(params["q"], rel=1e-2)
    assert result["gain"] == pytest.approx(params["gain"], rel=1e-2)
    assert result["fit_rms_db"] < 0.01


def test_resonator_needs_skirts():
    flat = np.full(len(SWEEP), 5.0 + 0j)
    with pytest.raises(fit.MeasurementError, match="does not fall"):
        fit.fit_resonator(SWEEP, flat, 100, 100, "flat")


def test_resonator_needs_61ghz():
    sdd21 = fit.model_sdd21(SWEEP, RESONATORS[0])
    keep = np.abs(SWEEP - 61 * GHZ) > 0.1 * GHZ
    with pytest.raises(fit.MeasurementError, match="no point at 61"):
        fit.fit_resonator(SWEEP[keep], sdd21[keep], 70, 160, "gap")


@pytest.mark.parametrize("impedance", [80 + 20j, 130 - 40j])
def test_input_resistance(impedance):
    sdd11 = np.full(len(SWEEP), port_reflection(impedance))
    assert fit.input_resistance(SWEEP, sdd11, "synthetic") == pytest.approx(impedance.real)


@pytest.mark.parametrize("resistance", [60.0, 160.0])
def test_output_resistance_without_load_capacitance(resistance):
    omega = 2 * math.pi * SWEEP
    sdd22 = port_reflection(1 / (1 / resistance + 1j * omega * fit.CLOAD))
    assert fit.output_resistance(SWEEP, sdd22, "synthetic") == pytest.approx(resistance)


def test_negative_output_conductance_fails():
    sdd22 = np.full(len(SWEEP), port_reflection(-200 + 0j))
    with pytest.raises(fit.MeasurementError, match="not positive"):
        fit.output_resistance(SWEEP, sdd22, "synthetic")


# Noise

@pytest.mark.parametrize("rin", [100.0, 50.0])
def test_noise_density_of_3db(rin):
    # F = 2 puts the source's own noise at the model input
    source = math.sqrt(4 * rfmeas.BOLTZMANN * rfmeas.T0 * rfmeas.R_DIFF)
    expected = source * rin / (rin + rfmeas.R_DIFF)
    assert fit.noise_density(10 * math.log10(2), rin) == pytest.approx(expected, rel=1e-9)


def test_noise_figure_below_zero_fails():
    with pytest.raises(fit.MeasurementError):
        fit.noise_density(-0.5, 100)


# Compression

@pytest.mark.parametrize("c3", [50.0, -50.0])
def test_cubic_is_recovered(c3):
    amplitude = np.array([0.005, 0.02, 0.03, 0.04])
    gain = 8 * (1 - 0.75 * c3 * amplitude ** 2)
    small, fitted = fit.fit_cubic(amplitude, gain)
    assert small == pytest.approx(8, rel=1e-6)
    assert fitted == pytest.approx(c3, rel=1e-6)
    small, fitted = fit.fit_cubic(amplitude[::-1], gain[::-1])
    assert fitted == pytest.approx(c3, rel=1e-6)


def test_cubic_needs_compression():
    amplitude = np.array([0.001, 0.002, 0.003])
    with pytest.raises(fit.MeasurementError, match="do not reach compression"):
        fit.fit_cubic(amplitude, 8 * (1 - 0.75 * 50 * amplitude ** 2))


@pytest.mark.parametrize("amplitude, gain", [([0.01, 0.02], [8, 7.9]),
                                             ([0.01, np.nan, 0.03], [8, 7.9, 7.5]),
                                             ([0.01, 0.02, 0.03], [8, 0, 7.5])])
def test_cubic_rejects_bad_levels(amplitude, gain):
    with pytest.raises(fit.MeasurementError):
        fit.fit_cubic(amplitude, gain)


@pytest.mark.parametrize("c3, rin", [(100.0, 70.0), (30.0, 130.0)])
def test_p1db_and_iip3_of_a_cubic(c3, rin):
    power = np.arange(-45.0, -4.0, 0.5)
    amplitude = np.array([fit.emf_amplitude(level) for level in power]) * fit.input_division(rin)
    gain_db = 20 * np.log10(8 * np.clip(1 - 0.75 * c3 * amplitude ** 2, 1e-3, None))
    measured = fit.p1db(power, gain_db)
    analytic = fit.p1db_from_cubic(c3, rin)
    iip3 = fit.iip3_from_cubic(c3, rin)
    log(f"c3 {c3}: P1dB {measured:.2f} against {analytic:.2f} dBm, IIP3 {iip3:.2f} dBm")
    assert measured == pytest.approx(analytic, abs=0.02)
    assert fit.p1db(power[::-1], gain_db[::-1]) == pytest.approx(measured)
    assert iip3 - analytic == pytest.approx(9.64, abs=0.01)

    # refit from the levels up to 1 dB
    used = power <= measured
    small, fitted = fit.fit_cubic(amplitude[used], 10 ** (gain_db[used] / 20))
    assert fitted == pytest.approx(c3, rel=1e-3)


def test_p1db_needs_a_1db_drop():
    with pytest.raises(fit.MeasurementError, match="not 1 dB"):
        fit.p1db([-40, -30, -20], [18, 17.8, 17.3])


def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.2e-12, 0.6e-12, 2000))
    values = 0.25 * np.cos(2 * math.pi * 61 * GHZ * time + 0.4) + 1.1
    assert fit.tone_amplitude(time, values, 61 * GHZ, "tone", 10) == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(fit.MeasurementError, match="shorter"):
        fit.tone_amplitude(time[:100], values[:100], 61 * GHZ, "tone", 10)


# Two tones

def two_tone_signal(tone, low_im3, high_im3, seed=5):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.1e-12, 0.3e-12, 60000))
    f1, f2 = 60.9 * GHZ, 61.1 * GHZ
    values = (tone * np.cos(2 * math.pi * f1 * time) + tone * np.cos(2 * math.pi * f2 * time + 1)
              + low_im3 * np.cos(2 * math.pi * (2 * f1 - f2) * time + 2)
              + high_im3 * np.cos(2 * math.pi * (2 * f2 - f1) * time + 3))
    return time, values, f1, f2


def test_two_tone_iip3():
    time, values, f1, f2 = two_tone_signal(0.1, 1e-3, 1e-3)
    iip3 = fit.two_tone_iip3(time, values, f1, f2, -30, 10e-9, "two tones")
    log(f"two tones at -30 dBm, IM3 40 dB down: IIP3 {iip3:.3f} dBm")
    assert iip3 == pytest.approx(-10, abs=0.02)


@pytest.mark.parametrize("low, high", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_two_tone_takes_the_worse_side(low, high):
    time, values, f1, f2 = two_tone_signal(0.1, low, high)
    iip3 = fit.two_tone_iip3(time, values, f1, f2, -30, 10e-9, "two tones")
    assert iip3 == pytest.approx(-30 + 10 * math.log10(0.1 / 4e-3), abs=0.02)


def test_two_tone_needs_a_whole_period():
    time, values, f1, f2 = two_tone_signal(0.1, 1e-3, 1e-3)
    with pytest.raises(fit.MeasurementError, match="shorter"):
        fit.two_tone_iip3(time, values, f1, f2, -30, 20e-9, "two tones")


def test_two_tone_off_bin_fails():
    time, values, f1, f2 = two_tone_signal(0.1, 1e-3, 1e-3)
    with pytest.raises(fit.MeasurementError, match="not on a bin"):
        fit.two_tone_iip3(time, values, f1 + 0.03 * GHZ, f2, -30, 10e-9, "two tones")


# Reading the runs

@pytest.mark.parametrize("name", ["noise_garbled.dat", "noise_no_inoise.dat", "no_such_file.dat"])
def test_noise_reader_rejects(name):
    with pytest.raises(fit.MeasurementError):
        sim.read_noise(os.path.join(CASES, name))


@pytest.mark.parametrize("name, message", [("tone_no_vsrc.dat", "vsrc"), ("noise_3db.dat", "not time")])
def test_tone_reader_rejects(name, message):
    with pytest.raises(fit.MeasurementError, match=message):
        sim.read_tone(os.path.join(CASES, name))


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("code, bits", [(39, "bit5=1 bit4=0 bit3=0 bit2=1 bit1=1 bit0=1"),
                                        (24, "bit5=0 bit4=1 bit3=1 bit2=0 bit1=0 bit0=0")])
def test_compression_deck_holds_the_code(code, bits):
    deck = bench_module().compression_deck("HEADER", "NETLIST", code)
    assert f".param {bits} half=1" in deck
    assert deck.splitlines()[1:3] == [".include HEADER", ".include NETLIST"]
    assert "$ROOT" not in deck and "portnum" not in deck
    runs = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert len(runs) == len(bench_module().COMPRESSION_DBM)


def test_bench_outside_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "SIGNOFF_DIR" in done.stderr


def test_records_need_the_bench_runs(tmp_path):
    import linearity
    with pytest.raises(fit.MeasurementError, match="did not finish at tt"):
        linearity.load_run(str(tmp_path), "tt")


def test_spectrum_grid_must_be_swept():
    import spectrum
    freq = np.array([40e9, 60e9, 80e9])
    values = np.array([1.0, 2.0, 3.0])
    assert list(spectrum.on_grid(freq, values, [80e9, 40e9], "grid")) == [3.0, 1.0]
    with pytest.raises(fit.MeasurementError, match="no point at 61"):
        spectrum.on_grid(freq, values, [61e9], "grid")


# The model in ngspice

@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "ditvlna.osdi"
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    log("building the model with openvaf")
    done = subprocess.run([openvaf, os.path.join(ROOT, "model", "ditvlna.va"), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr
    sim.write_spiceinit(str(folder), osdi=str(osdi), with_kit=False)
    return folder


@pytest.mark.parametrize("index", [0, 1])
def test_model_sparam_matches_equations(model_folder, index):
    params = dict(RESONATORS[index], c3=0.0, vn=1e-9)
    sim.run_deck(str(model_folder), f"sparam{index}",
                 sim.sparam_deck(params, 55e9, 67e9, 49, f"sparam{index}.dat"), [f"sparam{index}.dat"])
    freq, sdd = sim.read_sdd(str(model_folder / f"sparam{index}.dat"), "test")
    expected = fit.model_sdd21(freq, params)
    log(f"set {index}: Sdd21 {rfmeas.gain_db_at(freq, sdd[:, 1, 0], 61 * GHZ, 'x'):.3f} dB "
        f"against {rfmeas.gain_db_at(freq, expected, 61 * GHZ, 'x'):.3f} dB")
    assert sdd[:, 1, 0] == pytest.approx(expected, rel=1e-3)
    assert sdd[:, 0, 0] == pytest.approx(port_reflection(params["rin"]), abs=1e-4)
    assert np.all(np.abs(sdd[:, 0, 1]) < 1e-6)


def test_model_noise_figure(model_folder):
    params = dict(RESONATORS[0], c3=0.0, vn=fit.noise_density(4.5, RESONATORS[0]["rin"]))
    sim.run_deck(str(model_folder), "noise", sim.noise_deck(params, 58e9, 64e9, 25, "noise.dat"),
                 ["noise.dat"])
    freq, density = sim.read_noise(str(model_folder / "noise.dat"))
    nf = rfmeas.noise_figure_db(density)
    log(f"NF {nf.min():.3f} to {nf.max():.3f} dB against 4.5 dB")
    assert nf == pytest.approx(4.5, abs=0.01)


def test_model_two_tone_iip3(model_folder):
    params = dict(RESONATORS[0], c3=100.0, vn=0.0)
    expected = fit.iip3_from_cubic(params["c3"], params["rin"])
    tones = (60.9e9, 61.1e9)
    tone_dbm = round(expected) - 25
    sim.run_deck(str(model_folder), "tone",
                 sim.tone_deck(params, tones, [tone_dbm], 11e-9, 0.25e-12, "tone"), ["tone_0.dat"])
    time, vout, _ = sim.read_tone(str(model_folder / "tone_0.dat"))
    iip3 = fit.two_tone_iip3(time, vout, *tones, tone_dbm, 10e-9, "tone")
    log(f"IIP3 {iip3:.2f} dBm against {expected:.2f} dBm from c3")
    assert iip3 == pytest.approx(expected, abs=0.2)
