#!/usr/bin/env python3
"""Behavioural model bench"""

import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import numpy as np  # noqa: E402

import fit  # noqa: E402
import sim  # noqa: E402

rfmeas = fit.rfmeas

# Compression levels in dBm available from the source. The top levels reach past
# 1 dB of compression at every corner, which the P1dB interpolation needs.
COMPRESSION_DBM = [-40, -28, -25, -22, -19, -16, -13]
COMPRESSION_STOP = 0.6e-9
COMPRESSION_STEP = 0.5e-12
COMPRESSION_PERIODS = 10

# Two tones 0.2 GHz apart repeat every 10 ns, and the products lie well inside the
# resonator's bandwidth.
TONES = (60.9e9, 61.1e9)
TONE_PERIOD = 10e-9
TONE_SETTLE = 1e-9
TONE_STEP = 0.25e-12
TONE_BELOW_P1DB = 15

NOISE_SWEEP = "lin 161 40e9 80e9"
CODE_LINE = re.compile(r"^trim_code = (\d+)\s*$", re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.MeasurementError(f"{name} is not set; run the bench through signoff")
    return value


def bench_text(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def transistor_deck(text, header, netlist, title):
    """A bench deck of the project with the corner's header and cells in front."""
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def trim_code(log, path):
    codes = CODE_LINE.findall(log)
    if len(codes) != 1:
        raise fit.MeasurementError(f"{path}: expected one trim_code line, found {len(codes)}")
    return int(codes[0])


def compression_deck(header, netlist, code):
    """The sparam bench's circuit at a fixed code, driven by a tone and loaded as the mixer."""
    text = bench_text("sparam.sp")
    marker = "* input ports"
    if marker not in text:
        raise fit.MeasurementError(f"benches/sparam.sp has no '{marker}' line to cut at")
    circuit = text[:text.index(marker)]
    bits = " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5, -1, -1)) + " half=1"
    circuit, count = re.subn(r"^\.param bit5=.*$", f".param {bits}", circuit, flags=re.M)
    if count != 1:
        raise fit.MeasurementError("benches/sparam.sp has no single '.param bit5=' line")

    runs = sim.level_runs(COMPRESSION_DBM, "SP SN INP INN OUTP OUTN",
                          {"vout": "v(OUTP) - v(OUTN)", "vin": "v(INP) - v(INN)", "vsrc": "v(SP) - v(SN)"},
                          "compression", COMPRESSION_STEP, COMPRESSION_STOP)
    return transistor_deck(circuit, header, netlist, "ditvlna compression at 61 GHz") + f"""
* 61 GHz tone, 100 ohm differential source
.param emf=0
vsp SP 0 dc 0 sin(0 {{emf/2}} {rfmeas.CENTRE:g})
vsn SN 0 dc 0 sin(0 {{-emf/2}} {rfmeas.CENTRE:g})
rsp SP INP 50
rsn SN INN 50

* mixer load
rload OUTP OUTN 100
cload OUTP OUTN {fit.CLOAD:g}

.control
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def transistors(folder, header, netlist):
    """S-parameters, noise and compression of the transistors at this corner."""
    log = sim.run_deck(folder, "sparam", transistor_deck(
        bench_text("sparam.sp"), header, netlist, "ditvlna sparam bench in the model bench"),
        ["sparam.dat"])
    code = trim_code(log, os.path.join(folder, "sparam.log"))

    noise_text, count = re.subn(r"^(noise v\(OUTP,OUTN\) vsrc) lin \S+ \S+ \S+\s*$",
                                rf"\1 {NOISE_SWEEP}", bench_text("noise.sp"), flags=re.M)
    if count != 1:
        raise fit.MeasurementError("benches/noise.sp has no single noise line to widen")
    log = sim.run_deck(folder, "noise", transistor_deck(
        noise_text, header, netlist, "ditvlna noise bench in the model bench"), ["noise.dat"])
    if trim_code(log, os.path.join(folder, "noise.log")) != code:
        raise fit.MeasurementError("the noise run found another trim code than the sparam run")

    sim.run_deck(folder, "compression", compression_deck(header, netlist, code),
                 [f"compression_{index}.dat" for index in range(len(COMPRESSION_DBM))])
    return code


def compression_points(folder):
    """Input-port amplitude, port gain and transducer gain of each level."""
    rows = []
    for index, level in enumerate(COMPRESSION_DBM):
        path = os.path.join(folder, f"compression_{index}.dat")
        scale_name, time, vectors = rfmeas.read_wrdata(path)
        if scale_name != "time":
            raise fit.MeasurementError(f"{path}: scale is {scale_name}, not time")
        amplitudes = [fit.tone_amplitude(time, rfmeas.need_vector(vectors, name, path),
                                         rfmeas.CENTRE, path, COMPRESSION_PERIODS)
                      for name in ("vout", "vin", "vsrc")]
        vout, vin, vsrc = amplitudes
        rows.append((level, vin, vout / vin, 20 * math.log10(2 * vout / vsrc)))
    return np.array(rows)


def fit_model(folder):
    """Model parameters and the transistors' figures from the transistor runs."""
    sparam_path = os.path.join(folder, "sparam.dat")
    freq, sdd = sim.read_sdd(sparam_path, "model")
    sdd11, sdd21, sdd22 = sdd[:, 0, 0], sdd[:, 1, 0], sdd[:, 1, 1]
    rin = fit.input_resistance(freq, sdd11, sparam_path)
    rout = fit.output_resistance(freq, sdd22, sparam_path)
    resonance = fit.fit_resonator(freq, sdd21, rin, rout, sparam_path)

    noise_path = os.path.join(folder, "noise.dat")
    noise_freq, density = sim.read_noise(noise_path)
    nf = rfmeas.noise_figure_db(density)
    nf_61_db = float(nf[rfmeas.need_frequency(noise_freq, rfmeas.CENTRE, noise_path)])

    points = compression_points(folder)
    np.savetxt(os.path.join(folder, "compression.dat"), points,
               header="pin_dbm vin_amplitude port_gain transducer_gain_db", comments="")
    # Fit the cubic on the model's own input-port amplitude at each source level, so
    # that the model compresses against available power as the transistors do. Their
    # input impedance rises under drive, which the model's fixed rin does not copy.
    model_amplitude = [fit.emf_amplitude(level) * fit.input_division(rin) for level in points[:, 0]]
    _, c3 = fit.fit_cubic(model_amplitude, 10 ** (points[:, 3] / 20))
    p1db_dbm = fit.p1db(points[:, 0], points[:, 3])

    params = {"rin": rin, "rout": rout, "f0": resonance["f0"], "q": resonance["q"],
              "gain": resonance["gain"], "c3": c3, "vn": fit.noise_density(nf_61_db, rin)}
    transistor = {"s21_db": rfmeas.gain_db_at(freq, sdd21, rfmeas.CENTRE, sparam_path),
                  "nf_61_db": nf_61_db, "p1db_dbm": p1db_dbm,
                  "fit_rms_db": resonance["fit_rms_db"],
                  "passband_ghz": [edge / 1e9 for edge in resonance["passband"]]}
    return params, transistor


def model_runs(folder, params, p1db_dbm):
    """S21, NF and two-tone IIP3 of the model with the fitted parameters."""
    sim.run_deck(folder, "model_sparam",
                 sim.sparam_deck(params, 58e9, 64e9, 25, "model_sparam.dat"), ["model_sparam.dat"])
    freq, sdd = sim.read_sdd(os.path.join(folder, "model_sparam.dat"), "model")
    s21_db = rfmeas.gain_db_at(freq, sdd[:, 1, 0], rfmeas.CENTRE, "model_sparam.dat")

    sim.run_deck(folder, "model_noise",
                 sim.noise_deck(params, 58e9, 64e9, 25, "model_noise.dat"), ["model_noise.dat"])
    noise_freq, density = sim.read_noise(os.path.join(folder, "model_noise.dat"))
    nf_db = float(rfmeas.noise_figure_db(density)[
        rfmeas.need_frequency(noise_freq, rfmeas.CENTRE, "model_noise.dat")])

    tone_dbm = round(p1db_dbm) - TONE_BELOW_P1DB
    sim.run_deck(folder, "model_tone",
                 sim.tone_deck(params, TONES, [tone_dbm], TONE_SETTLE + TONE_PERIOD, TONE_STEP,
                               "model_tone"), ["model_tone_0.dat"])
    path = os.path.join(folder, "model_tone_0.dat")
    time, vout, _ = sim.read_tone(path)
    iip3_dbm = fit.two_tone_iip3(time, vout, *TONES, tone_dbm, TONE_PERIOD, path)
    return {"s21_db": s21_db, "nf_61_db": nf_db, "tone_dbm": tone_dbm, "iip3_dbm": iip3_dbm}


def main():
    folder = os.path.abspath(environment("SIGNOFF_DIR"))
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sim.write_spiceinit(folder)

    code = transistors(folder, header, netlist)
    params, transistor = fit_model(folder)
    sim.progress("model: fitted " + ", ".join(f"{name} {value:.4g}" for name, value in params.items()))
    model = model_runs(folder, params, transistor["p1db_dbm"])

    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"corner": corner, "trim_code": code, "params": params,
                   "transistors": transistor, "model": model}, handle, indent=2)

    figures = {
        "s21_error_db": abs(model["s21_db"] - transistor["s21_db"]),
        "iip3_dbm": model["iip3_dbm"],
        "trim_code": code,
        "transistor_s21_db": transistor["s21_db"],
        "model_s21_db": model["s21_db"],
        "transistor_nf_db": transistor["nf_61_db"],
        "model_nf_db": model["nf_61_db"],
        "transistor_p1db_dbm": transistor["p1db_dbm"],
        "model_iip3_cubic_dbm": fit.iip3_from_cubic(params["c3"], params["rin"]),
        "tone_dbm": model["tone_dbm"],
        "fit_rms_db": transistor["fit_rms_db"],
        "rin_ohm": params["rin"],
        "rout_ohm": params["rout"],
        "f0_ghz": params["f0"] / 1e9,
        "q": params["q"],
        "gain": params["gain"],
        "c3_per_v2": params["c3"],
        "vn_nv": params["vn"] * 1e9,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise fit.MeasurementError(f"{name} is not finite")
        rfmeas.report(name, value)


if __name__ == "__main__":
    rfmeas.main_guard(main)
