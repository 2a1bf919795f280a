"""ngspice decks and runs of the behavioural model"""

import os
import re
import subprocess
import sys

import fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_OSDI = os.path.join(ROOT, "build", "model", "ditvlna.osdi")
MODEL_SOURCE = os.path.join(ROOT, "model", "ditvlna.va")
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PARAMETERS = ("rin", "rout", "f0", "q", "gain", "c3", "vn")

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small", re.I | re.M)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def model_osdi():
    """Path of the compiled model, refused when missing or older than its source."""
    if not os.path.isfile(MODEL_OSDI):
        raise fit.MeasurementError(f"{MODEL_OSDI} is missing (make all builds it)")
    if os.path.getmtime(MODEL_OSDI) < os.path.getmtime(MODEL_SOURCE):
        raise fit.MeasurementError(f"{MODEL_OSDI} is older than {MODEL_SOURCE} (make all rebuilds it)")
    return MODEL_OSDI


def write_spiceinit(folder, osdi=None, with_kit=True):
    """Start-up file beside the decks: one thread, the kit's OSDI models and the model."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if with_kit:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise fit.MeasurementError("PDK_ROOT is not set")
        osdi_dir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines += [f"osdi {os.path.join(osdi_dir, name)}" for name in KIT_OSDI]
    lines.append(f"osdi {osdi or model_osdi()}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, text, outputs):
    """Write NAME.sp into folder, run ngspice on it and check that it wrote outputs."""
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(text)

    progress(f"model: running ngspice on {name}.sp")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise fit.MeasurementError(f"{log}: ngspice stopped with exit code {done.returncode}")
    match = ERROR_LINE.search(text)
    if match:
        raise fit.MeasurementError(f"{log}: ngspice reported '{match.group(0).strip()}'")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise fit.MeasurementError(f"{log}: ngspice did not write {output}")
    return text


def write_table(path, lines, tag):
    """Write a record table, print it and say where it went."""
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    progress(f"{tag}: table in {path}")


def level_runs(levels_dbm, saved, vectors, data_prefix, step, stop):
    """Control lines of one transient a level, each writing DATA_PREFIX_K.dat."""
    lines = []
    for index, level in enumerate(levels_dbm):
        lines += [f"alterparam emf = {fit.emf_amplitude(level):.9g}",
                  "reset",
                  f"save {saved}",
                  f"tran {step:g} {stop:g} 0 {step:g}"]
        lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
        lines += [f"wrdata {data_prefix}_{index}.dat {' '.join(vectors)}",
                  "destroy all"]
    return lines


# Model decks

def instance(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise fit.MeasurementError(f"model parameters missing: {', '.join(missing)}")
    values = " ".join(f"{name}={params[name]:.9g}" for name in PARAMETERS)
    return f".model ditvlna_model ditvlna\nnlna INP INN OUTP OUTN ditvlna_model {values}\n"


def sparam_deck(params, start, stop, points, data):
    return f"""ditvlna model S-parameters
{instance(params)}
* input ports on the pins
vp1 INP 0 dc 0 ac 1 portnum 1 z0 50
vp2 INN 0 dc 0 ac 1 portnum 2 z0 50

* output ports and the mixer's capacitance
vp3 OUTP 0 dc 0 ac 1 portnum 3 z0 50
vp4 OUTN 0 dc 0 ac 1 portnum 4 z0 50
cload OUTP OUTN {fit.CLOAD:g}

.control
sp lin {points} {start:g} {stop:g}
set wr_singlescale
set wr_vecnames
wrdata {data} {" ".join(f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5))}
.endc
.end
"""


def noise_deck(params, start, stop, points, data):
    return f"""ditvlna model noise
{instance(params)}
* differential source, its resistors noiseless so that only the model is counted
vsrc SP SN dc 0 ac 1
rsp SP INP 50 noisy=0
rsn SN INN 50 noisy=0
rdc SN 0 1g noisy=0

* differential load, split to ground so that the outputs have a DC path
rlp OUTP 0 50 noisy=0
rln OUTN 0 50 noisy=0
cload OUTP OUTN {fit.CLOAD:g}

.control
noise v(OUTP,OUTN) vsrc lin {points} {start:g} {stop:g}
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {data} inoise_spectrum
.endc
.end
"""


def tone_deck(params, frequencies, levels_dbm, tstop, maxstep, data_prefix):
    """Tones of equal available power from a 100 ohm differential source, one run a level.

    Each level writes DATA_PREFIX_K.dat with vout and vsrc.
    """
    sources = []
    for side, sign, node in (("p", 1, "SP"), ("n", -1, "SN")):
        previous = node
        for index, frequency in enumerate(frequencies):
            after = "0" if index == len(frequencies) - 1 else f"{node}{index + 1}"
            sources.append(f"v{side}{index} {previous} {after} dc 0 "
                           f"sin(0 {{{sign}*emf/2}} {frequency:.12g})")
            previous = after
    runs = level_runs(levels_dbm, "SP SN OUTP OUTN",
                      {"vout": "v(OUTP) - v(OUTN)", "vsrc": "v(SP) - v(SN)"}, data_prefix, maxstep, tstop)
    return f"""ditvlna model tones
{instance(params)}
.param emf=0

* tones in series on each side, 50 ohm a side
{chr(10).join(sources)}
rsp SP INP 50
rsn SN INN 50

* differential load, split to ground so that the outputs have a DC path
rlp OUTP 0 50
rln OUTN 0 50
cload OUTP OUTN {fit.CLOAD:g}

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


# Reading the runs

def read_tone(path):
    scale_name, time, vectors = fit.rfmeas.read_wrdata(path)
    if scale_name != "time":
        raise fit.MeasurementError(f"{path}: scale is {scale_name}, not time")
    vout = fit.rfmeas.need_vector(vectors, "vout", path)
    vsrc = fit.rfmeas.need_vector(vectors, "vsrc", path)
    return time, vout, vsrc


def read_noise(path):
    scale_name, freq, vectors = fit.rfmeas.read_wrdata(path)
    if scale_name != "frequency":
        raise fit.MeasurementError(f"{path}: scale is {scale_name}, not frequency")
    density = fit.rfmeas.need_vector(vectors, "inoise_spectrum", path)
    if density.dtype.kind == "c" or (density < 0).any():
        raise fit.MeasurementError(f"{path}: inoise_spectrum is not a real density")
    return freq, density


def read_sdd(path, tag):
    freq, s = fit.rfmeas.read_s_parameters(path, tag)
    sdd, _ = fit.rfmeas.mixed_mode(freq, s)
    return freq, sdd
