"""Core bench tests"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, BENCHES)

sys.path.insert(0, os.path.join(ROOT, "tests"))

import make_cases  # noqa: E402
import rfmeas  # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
OMEGA = 2 * math.pi * 61e9


def pair_figures(c_bc, c_neutral, gm, g_base, c_base, c_bases, g_collector, c_collector, c_collectors):
    """Isolation, gain and port capacitances of the pair in closed form (Vd = Vp - Vn, Id = (Ip - In) / 2)."""
    residue = -1j * OMEGA * (c_bc - c_neutral) / 2
    y = np.array([
        [(g_base + 1j * OMEGA * (c_base + c_bc + c_neutral)) / 2 + 1j * OMEGA * c_bases, residue],
        [gm / 2 + residue, (g_collector + 1j * OMEGA * (c_collector + c_bc + c_neutral)) / 2 + 1j * OMEGA * c_collectors],
    ])
    s = (np.eye(2) - rfmeas.R_DIFF * y) @ np.linalg.inv(np.eye(2) + rfmeas.R_DIFF * y)
    return {"q2_isolation_db": 20 * math.log10(abs(s[0, 1])),
            "q2_gain_db": 20 * math.log10(abs(s[1, 0])),
            "b2_cap_ff": ((c_base + c_bc + c_neutral) / 2 + c_bases) * 1e15,
            "c2_cap_ff": ((c_collector + c_bc + c_neutral) / 2 + c_collectors) * 1e15}


def run_post(case_name, folder, bias="core_bias_stage1_high.dat"):
    """Run core_post.py on case_name as core.dat and bias as core_bias.dat (None: no file)."""
    for name, target in ((case_name, "core.dat"), (bias, "core_bias.dat")):
        if name is not None:
            shutil.copy(os.path.join(CASES, name), folder / target)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    print(f"  core bench: core_post.py on {case_name} and {bias}", flush=True)
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "core_post.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(result.stdout)}
    return result, figures


# Differential port capacitance

def test_capacitance_between_pins_and_to_ground():
    freq = np.array([61e9])
    # 10 fF between the input pins, 20 fF from each output pin to ground
    y = np.array([[[1j * OMEGA * 10e-15, 0], [0, 1j * OMEGA * 10e-15]]])
    s = (np.eye(2) - rfmeas.R_DIFF * y) @ np.linalg.inv(np.eye(2) + rfmeas.R_DIFF * y)
    assert rfmeas.port_capacitance_ff(freq, s, 0, rfmeas.R_DIFF, "case") == pytest.approx(10, abs=1e-6)
    assert rfmeas.port_capacitance_ff(freq, s, 1, rfmeas.R_DIFF, "case") == pytest.approx(10, abs=1e-6)


def test_capacitance_sign_and_port_order():
    freq = np.array([61e9])
    # an inductor at port 1 reads negative, a capacitor at port 2 positive
    y = np.array([[[1 / (1j * OMEGA * 100e-12), 0], [0, 1j * OMEGA * 30e-15]]])
    s = (np.eye(2) - rfmeas.R_DIFF * y) @ np.linalg.inv(np.eye(2) + rfmeas.R_DIFF * y)
    inductor = -1 / (OMEGA ** 2 * 100e-12) * 1e15
    assert rfmeas.port_capacitance_ff(freq, s, 0, rfmeas.R_DIFF, "case") == pytest.approx(inductor, rel=1e-6)
    assert rfmeas.port_capacitance_ff(freq, s, 1, rfmeas.R_DIFF, "case") == pytest.approx(30, rel=1e-6)


def test_capacitance_needs_61ghz():
    freq = np.array([60e9])
    s = np.zeros((1, 2, 2), dtype=complex)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.port_capacitance_ff(freq, s, 0, rfmeas.R_DIFF, "case")


# Post script

@pytest.mark.parametrize("name, c_neutral, expected", [
    ("core_neutral.dat", 8e-15, {"q2_isolation_db": -34.4743, "q2_gain_db": 7.8351,
                                 "b2_cap_ff": 34, "c2_cap_ff": 27}),
    ("core_half_neutral.dat", 4e-15, {"q2_isolation_db": -25.3161, "q2_gain_db": 7.4530,
                                      "b2_cap_ff": 32, "c2_cap_ff": 25}),
])
def test_core_post(tmp_path, name, c_neutral, expected):
    result, figures = run_post(name, tmp_path)
    assert result.returncode == 0, result.stderr
    closed_form = pair_figures(**dict(make_cases.CORE_PAIR, c_neutral=c_neutral))
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=1e-3), figure
        assert closed_form[figure] == pytest.approx(value, abs=1e-3), figure


@pytest.mark.parametrize("name", [None, "sparam_empty.dat", "core_garbled.dat", "core_no_61ghz.dat",
                                  "core_no_s12.dat", "noise_3db.dat"])
def test_core_post_fails(tmp_path, name):
    result, figures = run_post(name, tmp_path)
    assert result.returncode != 0
    assert "core.dat" in result.stderr
    assert figures == {}


# Emitter path balance

@pytest.mark.parametrize("bias, stage1, stage2, worst", [
    ("core_bias_stage1_high.dat", 1.0, -0.4, 1.0),
    ("core_bias_stage2_high.dat", -0.3, 0.8, 0.8),
    ("core_bias_stage1_low.dat", -1.2, 0.4, 1.2),
])
def test_core_post_balance(tmp_path, bias, stage1, stage2, worst):
    result, figures = run_post("core_neutral.dat", tmp_path, bias)
    assert result.returncode == 0, result.stderr
    assert figures["stage1_balance_pct"] == pytest.approx(stage1, abs=1e-4)
    assert figures["stage2_balance_pct"] == pytest.approx(stage2, abs=1e-4)
    assert figures["emitter_balance_pct"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("bias", [None, "sparam_empty.dat", "core_bias_garbled.dat", "core_bias_no_replica.dat",
                                  "core_bias_two_points.dat", "core_bias_dead_replica.dat", "core_neutral.dat"])
def test_core_post_balance_fails(tmp_path, bias):
    result, figures = run_post("core_neutral.dat", tmp_path, bias)
    assert result.returncode != 0
    assert "core_bias.dat" in result.stderr
    assert figures == {}


# Deck and post script on a stand-in pair

STAND_IN = """
.subckt core E1P E1N ET1 B1P B1N C1P C1N B2P B2N C2P C2N VB VQM VSET SREP PG
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD VSS
* each side sinks {gm} times its base voltage above {offset}
voffset REF VSS dc {offset}
gp C2P VSS B2P REF {gm}
gn C2N VSS B2N REF {gm}
rbp B2P VSS {1 / g_base}
rbn B2N VSS {1 / g_base}
cbp B2P VSS {c_base}
cbn B2N VSS {c_base}
cbb B2P B2N {c_bases}
* The collector conductance is AC-coupled so that only the sources draw from VCC2.
rcp C2P GCP {1 / g_collector}
rcn C2N GCN {1 / g_collector}
cgcp GCP VSS 1
cgcn GCN VSS 1
ccp C2P VSS {c_collector}
ccn C2N VSS {c_collector}
ccc C2P C2N {c_collectors}
cbcp B2P C2P {c_bc}
cbcn B2N C2N {c_bc}
cnp B2P C2N {c_neutral}
cnn B2N C2P {c_neutral}
* stage 1 and the replica sink their units' share of the same law, scaled
gq1p C1P VSS B1P REF {gm / 10 * stage1_scale}
gq1n C1N VSS B1N REF {gm / 10 * stage1_scale}
grep SREP VSS VB REF {gm * 0.8 * replica_scale}
gqm VDD VSS VB REF {gm / 10}
rq1 ET1 VSS 1k
rvb VB VSS 1k
rq VQM VSS 1k
rset VSET VSS 1k
.ends core
"""


def run_deck(folder, **values):
    values = dict({"stage1_scale": 1, "replica_scale": 1}, **values)
    params = " ".join(f"{name}={value}" for name, value in values.items())
    text = (open(os.path.join(BENCHES, "core.sp")).read().replace(".end\n", "")
            + f".param vdd=1.2 {params}\n" + STAND_IN + ".end\n")
    deck = folder / "core_bench.sp"
    deck.write_text(text)
    print(f"  core bench: running the deck with {params}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "core_bench.log").write_text(log)
    failed = done.returncode != 0 or re.search(r"^\s*Error", log, re.M) is not None
    figures = {}
    for name, value in FIGURE_LINE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return failed, figures


@pytest.mark.parametrize("gm, offset, vb", [(10e-3, 0.5, 1.0), (25e-3, 0.6, 0.8)])
def test_deck_finds_vb_and_pair_figures(tmp_path, gm, offset, vb):
    pair = dict(make_cases.CORE_PAIR, gm=gm)
    failed, figures = run_deck(tmp_path, offset=offset, **pair)
    assert not failed, (tmp_path / "core_bench.log").read_text()[-2000:]
    assert figures["vb_trim"] == pytest.approx(vb, abs=1e-3)
    assert figures["stage2_ma"] == pytest.approx(10, abs=0.01)

    # check that the bias tees and DC blocks leave the pair's own figures
    result, measured = run_post(None, tmp_path, None)
    assert result.returncode == 0, result.stderr
    for figure, value in pair_figures(**pair).items():
        print(f"  core bench: {figure} {measured[figure]:.4f} against {value:.4f}", flush=True)
        assert measured[figure] == pytest.approx(value, abs=0.2 if figure.endswith("_ff") else 0.05), figure


@pytest.mark.parametrize("stage1_scale, replica_scale", [(1.02, 1.0), (1.0, 1.01)])
def test_deck_balance(tmp_path, stage1_scale, replica_scale):
    pair = dict(make_cases.CORE_PAIR, gm=10e-3)
    failed, _ = run_deck(tmp_path, offset=0.5, stage1_scale=stage1_scale, replica_scale=replica_scale, **pair)
    assert not failed, (tmp_path / "core_bench.log").read_text()[-2000:]

    # the replica sets the unit current, so stage 2 reads its inverse
    result, measured = run_post(None, tmp_path, None)
    assert result.returncode == 0, result.stderr
    stage1 = (stage1_scale / replica_scale - 1) * 100
    stage2 = (1 / replica_scale - 1) * 100
    print(f"  core bench: balance {measured['stage1_balance_pct']:.4f} and "
          f"{measured['stage2_balance_pct']:.4f} against {stage1:.4f} and {stage2:.4f}", flush=True)
    assert measured["stage1_balance_pct"] == pytest.approx(stage1, abs=0.01)
    assert measured["stage2_balance_pct"] == pytest.approx(stage2, abs=0.01)
    assert measured["emitter_balance_pct"] == pytest.approx(max(abs(stage1), abs(stage2)), abs=0.01)


def test_deck_fails_when_no_vb_gives_10ma(tmp_path):
    # 10 mA would need VB at 1.5 V, beyond the search
    failed, figures = run_deck(tmp_path, offset=1.0, **dict(make_cases.CORE_PAIR, gm=10e-3))
    assert failed
    assert "stage2_ma" not in figures
