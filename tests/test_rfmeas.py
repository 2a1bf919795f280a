"""RF measurement tests"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, BENCHES)

import rfmeas  # noqa: E402

GHZ = 1e9


def case(name):
    return os.path.join(CASES, name)


def run_post(script, data_name, case_name, tmp_path):
    """Run a post script in a folder holding case_name as data_name (None: no file)."""
    if case_name is not None:
        shutil.copy(case(case_name), tmp_path / data_name)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(BENCHES, script)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


# Reader

def test_reader_pairs_complex_columns():
    scale_name, scale, vectors = rfmeas.read_wrdata(case("wrdata_example.dat"))
    assert scale_name == "frequency"
    assert scale == pytest.approx([1e9, 55.5e9])
    assert vectors["s_1_1"][1] == pytest.approx(0.322527189 - 0.0367456941j)
    assert vectors["s_1_2"][0] == pytest.approx(0.640612291 - 0.00131505043j)


@pytest.mark.parametrize("name", ["sparam_empty.dat", "sparam_header_only.dat",
                                  "sparam_truncated.dat", "sparam_garbled.dat",
                                  "sparam_nan.dat", "no_such_file.dat"])
def test_reader_rejects(name):
    with pytest.raises(rfmeas.MeasurementError, match=name):
        rfmeas.read_wrdata(case(name))


# Mixed mode

def test_straight_thru_is_differential_and_common_thru():
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0] = s[0, 0, 2] = s[0, 3, 1] = s[0, 1, 3] = 1
    sdd, scc = rfmeas.mixed_mode(np.array([61 * GHZ]), s)
    assert sdd[0] == pytest.approx(np.array([[0, 1], [1, 0]]))
    assert scc[0] == pytest.approx(np.array([[0, 1], [1, 0]]))


def test_crossed_thru_inverts_differential_only():
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 3, 0] = s[0, 0, 3] = s[0, 2, 1] = s[0, 1, 2] = 1
    sdd, scc = rfmeas.mixed_mode(np.array([61 * GHZ]), s)
    assert sdd[0, 1, 0] == pytest.approx(-1)
    assert scc[0, 1, 0] == pytest.approx(1)


def test_differential_attenuators():
    # Two 6 dB pads, one INP to OUTP and one INN to OUTN, matched at 50 ohm.
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0] = s[0, 0, 2] = s[0, 3, 1] = s[0, 1, 3] = 0.5
    sdd, scc = rfmeas.mixed_mode(np.array([61 * GHZ]), s)
    assert rfmeas.db(sdd[0, 1, 0]) == pytest.approx(-6.0206, abs=1e-3)
    assert abs(sdd[0, 0, 0]) == pytest.approx(0, abs=1e-12)
    assert rfmeas.db(scc[0, 1, 0]) == pytest.approx(-6.0206, abs=1e-3)


def test_mixed_mode_of_known_four_port():
    _, freq, vectors = rfmeas.read_wrdata(case("sparam_flat.dat"))
    sdd, scc = rfmeas.mixed_mode(freq, rfmeas.s_matrix(vectors, "flat"))
    assert sdd[10] == pytest.approx(np.array([[0.2, 0.05], [-4.0, 0.1]]), abs=1e-7)
    assert scc[10] == pytest.approx(np.array([[0.5, 0.1], [0.5, 0.3]]), abs=1e-7)


# Stability

def test_rollett_real_two_port():
    # Delta = 0.2 * 0.1 + 0.05 * 4 = 0.22, K = (1 - 0.04 - 0.01 + 0.0484) / 0.4
    k, delta = rfmeas.rollett(two_port(0.2, 0.05, -4.0, 0.1))
    assert k[0] == pytest.approx(2.496, rel=1e-6)
    assert delta[0] == pytest.approx(0.22, rel=1e-6)


def test_rollett_and_mu_complex_two_port():
    # Delta = -0.25 - 0.2 = -0.45, K = 0.7025 / 0.4, mu = 0.75 / (0.275 + 0.2)
    s2 = two_port(0.5j, 0.1, 2.0, 0.5j)
    k, delta = rfmeas.rollett(s2)
    assert k[0] == pytest.approx(1.75625, rel=1e-6)
    assert delta[0] == pytest.approx(0.45, rel=1e-6)
    assert rfmeas.mu(s2)[0] == pytest.approx(0.75 / 0.475, rel=1e-6)


def test_mu_below_one_for_unstable_two_port():
    # |S11| = 1.2 gives 1 - |S11|^2 < 0
    assert rfmeas.mu(two_port(1.2, 0.1, 2.0, 0.3))[0] < 0


# Worst of band, both orders

FREQ = np.array([1, 30, 58, 60, 61, 62, 64, 80, 110]) * GHZ


@pytest.mark.parametrize("order", ["first", "last"])
def test_lowest_and_highest_at_either_end(order):
    values = np.array([5.0, 4.0, 3.0, 3.5, 3.2, 3.1, 3.3, 4.5, 6.0])
    if order == "first":
        values[0], where = 0.5, 1 * GHZ
    else:
        values[-1], where = 0.5, 110 * GHZ
    low, low_freq = rfmeas.lowest(FREQ, values, "case")
    assert (low, low_freq) == (0.5, where)
    high, high_freq = rfmeas.highest(FREQ, -values, "case")
    assert (high, high_freq) == (-0.5, where)


@pytest.mark.parametrize("order", ["first", "last"])
def test_band_worst_at_either_band_edge(order):
    magnitude = np.full(len(FREQ), 0.1)
    magnitude[0] = magnitude[-1] = 0.9
    edge = 2 if order == "first" else 6
    magnitude[edge] = 0.4
    assert rfmeas.worst_db(FREQ, magnitude, "case") == pytest.approx(20 * math.log10(0.4))
    assert rfmeas.ripple_db(FREQ, magnitude, "case") == pytest.approx(20 * math.log10(4))


@pytest.mark.parametrize("order", ["first", "last"])
def test_band_lowest_at_either_band_edge(order):
    # Lower values outside the band must be left out.
    magnitude = np.full(len(FREQ), 4.0)
    magnitude[0] = magnitude[-1] = 0.1
    edge = 2 if order == "first" else 6
    magnitude[edge] = 2.0
    assert rfmeas.lowest_db(FREQ, magnitude, "case") == pytest.approx(20 * math.log10(2))


def test_band_lowest_inside_band():
    magnitude = np.array([0.1, 0.1, 4.0, 3.0, 0.5, 3.0, 4.0, 0.1, 0.1])
    assert rfmeas.lowest_db(FREQ, magnitude, "case") == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("measure", [rfmeas.worst_db, rfmeas.lowest_db])
def test_band_needs_its_edges(measure):
    with pytest.raises(rfmeas.MeasurementError, match="64 GHz"):
        measure(FREQ[:6], np.ones(6), "case")
    with pytest.raises(rfmeas.MeasurementError, match="58 GHz"):
        measure(FREQ[3:], np.ones(6), "case")


def test_cmrr_sign_follows_paths():
    sdd21, scc21 = np.full(len(FREQ), 4.0), np.full(len(FREQ), 0.5)
    assert rfmeas.cmrr_db(FREQ, sdd21, scc21, "case") == pytest.approx(18.0618, abs=1e-3)
    assert rfmeas.cmrr_db(FREQ, scc21, sdd21, "case") == pytest.approx(-18.0618, abs=1e-3)


# Noise

def test_noise_figure_of_known_density():
    unit = 4 * rfmeas.BOLTZMANN * 290 * 100
    assert rfmeas.noise_figure_db(math.sqrt(unit)) == pytest.approx(3.0103, abs=1e-4)
    assert rfmeas.noise_figure_db(math.sqrt(3 * unit)) == pytest.approx(6.0206, abs=1e-4)
    assert rfmeas.noise_figure_db(0.0) == 0


# Tone fit

def test_fit_recovers_amplitude_and_phase():
    omega = 2 * math.pi * 61 * GHZ
    time = 7.5e-6 + np.sort(np.random.default_rng(1).uniform(0, 8 / 61e9, 600))
    values = 3e-3 * np.cos(omega * time - 0.7) + 2e-4
    amplitude, rms = rfmeas.fit_tone(time, values, 61 * GHZ)
    assert abs(amplitude) == pytest.approx(3e-3, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=1e-6)
    assert rms < 1e-9


def test_tone_gain_order():
    omega = 2 * math.pi * 61 * GHZ
    time = np.linspace(0, 6 / 61e9, 400)
    big, small = 4e-3 * np.cos(omega * time), 1e-3 * np.cos(omega * time)
    assert rfmeas.tone_gain_db(time, big, small, 61 * GHZ, "case") == pytest.approx(18.0618, abs=1e-3)
    assert rfmeas.tone_gain_db(time, small, big, 61 * GHZ, "case") == pytest.approx(-6.0206, abs=1e-3)


# Post scripts

@pytest.mark.parametrize("name, expected", [
    ("sparam_flat.dat", {"s21_db": 12.0412, "ripple_db": 0, "s11_db": -13.9794, "k_min": 2.496,
                         "delta_max": 0.22, "cm_mu_min": 2.5, "cmrr_db": 18.0618,
                         "cm_k_min": 6.7, "s21_min_db": 12.0412}),
    ("sparam_swapped.dat", {"s21_db": -6.0206, "k_min": 6.7, "delta_max": 0.1,
                            "cm_mu_min": 3.75, "cmrr_db": -18.0618, "cm_k_min": 2.496,
                            "s21_min_db": -6.0206}),
    ("sparam_tilt_up.dat", {"s21_db": 10.6, "ripple_db": 1.2, "s11_db": -9,
                            "s21_58_db": 10, "s21_64_db": 11.2, "s21_min_db": 10}),
    ("sparam_tilt_down.dat", {"s21_db": 10.6, "ripple_db": 1.2, "s11_db": -9,
                              "s21_58_db": 11.2, "s21_64_db": 10, "s21_min_db": 10}),
])
def test_sparam_post(tmp_path, name, expected):
    result, figures = run_post("sparam_post.py", "sparam.dat", name, tmp_path)
    assert result.returncode == 0, result.stderr
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=1e-3), figure


@pytest.mark.parametrize("name", [None, "sparam_empty.dat", "sparam_header_only.dat",
                                  "sparam_truncated.dat", "sparam_garbled.dat", "sparam_nan.dat",
                                  "sparam_no_s44.dat", "sparam_no_61ghz.dat",
                                  "sparam_short_sweep.dat", "noise_3db.dat"])
def test_sparam_post_fails(tmp_path, name):
    result, figures = run_post("sparam_post.py", "sparam.dat", name, tmp_path)
    assert result.returncode != 0
    assert "sparam.dat" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("name, nf_db, nf_61_db", [
    ("noise_3db.dat", 3.0103, 3.0103),
    ("noise_rising.dat", 4.7712, 3.9794),
    ("noise_falling.dat", 4.7712, 3.9794),
])
def test_noise_post(tmp_path, name, nf_db, nf_61_db):
    result, figures = run_post("noise_post.py", "noise.dat", name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["nf_db"] == pytest.approx(nf_db, abs=1e-3)
    assert figures["nf_61_db"] == pytest.approx(nf_61_db, abs=1e-3)


def test_noise_post_worst_location(tmp_path):
    _, rising = run_post("noise_post.py", "noise.dat", "noise_rising.dat", tmp_path)
    os.remove(tmp_path / "noise.dat")
    _, falling = run_post("noise_post.py", "noise.dat", "noise_falling.dat", tmp_path)
    assert (rising["nf_max_ghz"], falling["nf_max_ghz"]) == (64, 58)


@pytest.mark.parametrize("name", [None, "sparam_empty.dat", "noise_garbled.dat",
                                  "noise_no_inoise.dat", "noise_no_64ghz.dat",
                                  "sparam_flat.dat"])
def test_noise_post_fails(tmp_path, name):
    result, figures = run_post("noise_post.py", "noise.dat", name, tmp_path)
    assert result.returncode != 0
    assert "noise.dat" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("name, gain_db", [
    ("tone_12db.dat", 12.0412),
    ("tone_loss.dat", -6.0206),
    ("tone_harmonic_5pct.dat", 12.0412),
])
def test_tone_post(tmp_path, name, gain_db):
    result, figures = run_post("tone_post.py", "tone.dat", name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)


@pytest.mark.parametrize("name", [None, "sparam_empty.dat", "tone_short.dat",
                                  "tone_harmonic_20pct.dat", "tone_no_vsrc.dat",
                                  "noise_3db.dat"])
def test_tone_post_fails(tmp_path, name):
    result, figures = run_post("tone_post.py", "tone.dat", name, tmp_path)
    assert result.returncode != 0
    assert "tone.dat" in result.stderr
    assert figures == {}


# Committed cases

def test_cases_match_their_generator(tmp_path, monkeypatch):
    sys.path.insert(0, os.path.join(ROOT, "tests"))
    import make_cases
    monkeypatch.setattr(make_cases, "CASES", str(tmp_path))
    make_cases.main()
    written = sorted(os.listdir(tmp_path))
    committed = sorted(name for name in os.listdir(CASES) if name.endswith(".dat"))
    assert written == committed
    for name in written:
        with open(tmp_path / name) as fresh, open(case(name)) as stored:
            assert fresh.read() == stored.read(), name
