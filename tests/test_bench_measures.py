# Measurements inside the device and top testbenches
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def run_deck(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"  bench measures: running {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|error:)", log, re.M):
        raise AssertionError(f"ngspice failed on {deck.name}:\n{log[-2000:]}")
    return {key: float(value) for key, value in FIGURE_LINE.findall(log) if re.fullmatch(r"[-+.\deE]+", value)}


def device_deck(gm, cpi, cmu):
    # Swap the unit for a hybrid-pi whose fT and MSG are known in closed form
    text = (ROOT / "benches" / "device.sp").read_text()
    start = text.index("* unit under test")
    end = text.index("* bias tees")
    model = ("* unit under test\n"
             f"gq c e b e {gm}\n"
             f"cpi b e {cpi}\n"
             f"cmu b c {cmu}\n"
             "rpi b e 1meg\n"
             "ro c e 1meg\n\n")
    return text[:start] + model + text[end:]


@pytest.mark.parametrize("gm, cpi, cmu", [(20e-3, 10e-15, 1e-15), (10e-3, 20e-15, 2e-15)])
def test_device_ft_and_msg(tmp_path, gm, cpi, cmu):
    figures = run_deck(device_deck(gm, cpi, cmu), tmp_path, "device")
    ft = gm / (2 * math.pi * (cpi + cmu)) / 1e9
    omega = 2 * math.pi * 61e9
    msg = 10 * math.log10(math.hypot(gm, omega * cmu) / (omega * cmu))
    print(f"  bench measures: ft {figures['ft_ghz']:.1f} against {ft:.1f} GHz, msg {figures['msg_db']:.2f} against {msg:.2f} dB")
    assert figures["ft_ghz"] == pytest.approx(ft, rel=0.03)
    assert figures["msg_db"] == pytest.approx(msg, abs=0.1)
    # Mason's U of this hybrid-pi lies above its MSG
    assert figures["u_db"] > figures["msg_db"]


STAND_IN = """
.subckt ditvlna INP INN OUTP OUTN VCC1 VCC2 VDD VSS IREF CLK RST_N DONE
* stage currents and reference
i1 VCC1 VSS {stage1}
i2 VCC2 VSS {stage2}
i3 VDD VSS 1m
riref IREF VSS 1k
* code pins and DONE as fixed levels
xanalog CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS codes
rdone DONE VDD 1k
rdone2 DONE VSS 1meg
* output exactly {gain} times the input pins, behind a 100 ohm differential input
rin INP INN 100
eout OUTP OUTM INP INN {gain}
vmid OUTM OUTN dc 0
rmid OUTN VCC2 50
.ends ditvlna
.subckt codes C5 C4 C3 C2 C1 C0 VDD VSS
r5 C5 {b5} 1k
r4 C4 {b4} 1k
r3 C3 {b3} 1k
r2 C2 {b2} 1k
r1 C1 {b1} 1k
r0 C0 {b0} 1k
.ends codes
"""


def top_deck(stage1, stage2, code, gain):
    text = (ROOT / "benches" / "top.sp").read_text()
    text = re.sub(r"^\.include .*$", "", text, flags=re.M)
    bits = {f"b{bit}": ("VDD" if code >> bit & 1 else "VSS") for bit in range(6)}
    stand_in = STAND_IN.format(stage1=stage1, stage2=stage2, gain=gain, **bits)
    title, rest = text.split("\n", 1)
    return f"{title}\n.param vdd=1.2\n{stand_in}\n{rest}"


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tone_post.py")], cwd=folder, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def tone_gain(folder):
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    return float(FIGURE_LINE.findall(done.stdout)[-1][1])


@pytest.mark.parametrize("stage1, stage2, code, error", [
    ("1.05m", "9.8m", 41, 5.0),
    ("0.97m", "10.6m", 22, 6.0),
])
def test_top_currents_and_code(tmp_path, stage1, stage2, code, error):
    figures = run_deck(top_deck(stage1, stage2, code, 2.0), tmp_path, "top")
    print(f"  bench measures: error {figures['trim_error_pct']:.3f} %, code {figures['trim_code']:.0f}")
    assert figures["trim_error_pct"] == pytest.approx(error, abs=0.01)
    assert figures["trim_code"] == code
    assert figures["trim_code_edge"] == 0
    assert figures["done"] == 1


def test_top_stage_errors_keep_their_sign(tmp_path):
    figures = run_deck(top_deck("1.03m", "9.6m", 63, 2.0), tmp_path, "top")
    assert figures["stage1_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["stage2_error_pct"] == pytest.approx(-4.0, abs=0.01)
    assert figures["trim_code_edge"] == 1


def test_top_power_and_tone(tmp_path):
    figures = run_deck(top_deck("1m", "10m", 32, 4.0), tmp_path, "top")
    # 1 mA, 10 mA and 1 mA drawn at 1.2 V
    assert figures["power_mw"] == pytest.approx(14.4, rel=0.01)
    # a gain of 4 from the input pins, which sit at half the EMF, into the load
    assert tone_gain(tmp_path) == pytest.approx(20 * math.log10(4.0), abs=0.1)


def test_top_power_at_the_pins(tmp_path):
    figures = run_deck(top_deck("1m", "100m", 32, 4.0), tmp_path, "top")
    # each pin sits below 1.2 V by its current times the bench's 0.3 ohm
    power = sum(current * (1.2 - 0.3 * current) for current in (1e-3, 100e-3, 1e-3)) * 1e3
    print(f"  bench measures: power {figures['power_mw']:.3f} against {power:.3f} mW")
    assert figures["power_mw"] == pytest.approx(power, rel=0.002)


def test_top_without_tone_data_fails(tmp_path):
    run_deck(top_deck("1m", "10m", 32, 4.0), tmp_path, "top")
    (tmp_path / "tone.dat").write_text(" time vout vsrc\n 0 0\n")
    assert run_post(tmp_path).returncode != 0
