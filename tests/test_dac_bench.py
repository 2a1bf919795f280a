# Measurements inside the dac testbench
import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# stand-in loop: first-stage transconductance and load, buffered output behind ROUT into RLOAD
GM = 1e-3
R1 = 100e6
C1 = 15.915e-12
ROUT = 1e3
RLOAD = 10e3
CLOAD = 17.507e-12
VBE = 0.8
RSET = 680.0
VDD = 1.2

STAND_IN = """
.param vdd=1.2
.subckt vb_regulator VQM VSET VB IBIAS VDD VSS
* first stage with its input offset, one pole near 100 Hz
vos VSET_OS VSET dc {vos}
g1 VSS N1 VSET_OS VQM {gm}
r1 N1 VSS {r1}
c1 N1 VSS {c1}
* buffered output behind a resistor
e2 N2 VSS N1 VSS 1
rout N2 VB {rout}
rbias IBIAS VSS 1meg
.ends vb_regulator
.subckt ditvlna_rf INP INN OUTP OUTN VCC1 VCC2 VB VQM VSET SREP PG
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD VSS
* Qm's emitter follows VB with a gain that CODE4 switches, full code against mid-scale
bqm VQM VSS v = ({kmid} + ({kfull} - {kmid}) * V(CODE4, VSS) / V(VDD, VSS)) * (V(VB, VSS) - {vbe})
* DAC of 100 uA plus 1 uA an LSB into Rset
bdac VDD VSET i = 100u + 1u * (32*V(CODE5, VSS) + 16*V(CODE4, VSS) + 8*V(CODE3, VSS)
+ + 4*V(CODE2, VSS) + 2*V(CODE1, VSS) + V(CODE0, VSS)) / V(VDD, VSS)
rset VSET VSS {rset}
* base load on VB, second pole with the regulator's output resistor
rvb VB VSS {rload}
cvb VB VSS {cload}
routp OUTP VSS 1meg
routn OUTN VSS 1meg
rsrep SREP VSS 1meg
rpg PG VSS 1meg
rhalf HALF VSS 1meg
.ends ditvlna_rf
.subckt reference IREF SREF PG IBREG IBCMP VDD VSS
riref IREF VSS 1k
rsref SREF VSS 1meg
rpg PG VSS 1meg
ribreg IBREG VSS 1meg
ribcmp IBCMP VSS 1meg
.ends reference
.subckt sense SREF SREP VDD VSS
rref SREF VDD 1meg
rrep SREP VDD 1meg
.ends sense
.subckt comparator SREP SREF CLKC DEC BIAS VDD VSS
rdec DEC VSS 1meg
rclk CLKC VSS 1meg
rbias BIAS VSS 1meg
.ends comparator
.subckt sg13g2_buf_1 X A VDD VSS
ex X VSS A VSS 1
.ends sg13g2_buf_1
.subckt sg13g2_inv_1 Y A VDD VSS
ry Y VSS 1meg
.ends sg13g2_inv_1
.subckt rppd 1 2 3 w=1u l=1u
r1 1 2 340
.ends rppd
"""


def dac_deck(vos, kfull, kmid):
    # Swap every block of the testbench for a stand-in loop whose answers are known
    text = (ROOT / "benches" / "dac.sp").read_text()
    text = re.sub(r"^\.include .*$", "", text, flags=re.M)
    stand_in = STAND_IN.format(vos=vos, kfull=kfull, kmid=kmid, vbe=VBE, gm=GM, r1=R1, c1=C1, rout=ROUT,
                               rload=RLOAD, cload=CLOAD, rset=RSET)
    title, rest = text.split("\n", 1)
    return f"{title}\n{stand_in}\n{rest}"


def run_dac(folder, vos, kfull, kmid):
    deck = folder / "dac.sp"
    deck.write_text(dac_deck(vos, kfull, kmid))
    print(f"  dac bench: running the stand-in with offset {vos} V, follower gain {kfull} at full code, {kmid} at mid-scale",
          flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "dac.log").write_text(log)
    figures = {key: float(value) for key, value in FIGURE_LINE.findall(done.stdout)
               if re.fullmatch(r"[-+.\deE]+", value)}
    return done.returncode, figures, log


def expected_dc(vos, k):
    # Solve the stand-in loop at full code: 163 uA into Rset, VB from the first stage
    vset = 163e-6 * RSET
    divider = RLOAD / (RLOAD + ROUT)
    gain = GM * R1 * divider
    # vqm = k (vb - vbe), vb = gain (vset + vos - vqm)
    vqm = k * (gain * (vset + vos) - VBE) / (1 + k * gain)
    vb = vqm / k + VBE
    return 1e3 * (vqm - vset), 1e3 * (VDD - vb)


def expected_margin(k):
    # Two-pole loop gain of the stand-in, crossover by bisection
    t0 = GM * R1 * RLOAD / (RLOAD + ROUT) * k
    p1 = 1 / (2 * math.pi * R1 * C1)
    p2 = 1 / (2 * math.pi * CLOAD * ROUT * RLOAD / (ROUT + RLOAD))

    def loop(f):
        return t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


@pytest.mark.parametrize("vos, kfull, kmid", [(3e-3, 1.0, 2.0), (-2e-3, 2.0, 1.0)])
def test_vb_error_and_headroom(tmp_path, vos, kfull, kmid):
    code, figures, log = run_dac(tmp_path, vos, kfull, kmid)
    assert code == 0, log[-2000:]
    error, headroom = expected_dc(vos, kfull)
    print(f"  dac bench: vb_error {figures['vb_error_mv']:.3f} against {error:.3f} mV, "
          f"vb_headroom {figures['vb_headroom_mv']:.2f} against {headroom:.2f} mV")
    assert figures["vb_error_mv"] == pytest.approx(error, abs=0.05)
    assert figures["vb_headroom_mv"] == pytest.approx(headroom, abs=0.1)


@pytest.mark.parametrize("vos, kfull, kmid", [(1e-3, 1.0, 2.0), (1e-3, 2.0, 1.0)])
def test_worse_margin_in_both_orders(tmp_path, vos, kfull, kmid):
    code, figures, log = run_dac(tmp_path, vos, kfull, kmid)
    assert code == 0, log[-2000:]
    full, mid = expected_margin(kfull), expected_margin(kmid)
    print(f"  dac bench: margin {figures['loop_pm_full_deg']:.2f} against {full:.2f} deg at full code, "
          f"{figures['loop_pm_mid_deg']:.2f} against {mid:.2f} deg at mid-scale")
    assert figures["loop_pm_full_deg"] == pytest.approx(full, abs=1.0)
    assert figures["loop_pm_mid_deg"] == pytest.approx(mid, abs=1.0)
    assert abs(full - mid) > 5
    assert figures["loop_pm_deg"] == pytest.approx(min(full, mid), abs=1.0)


@pytest.mark.parametrize("kfull, kmid", [(3e4, 1.0), (1.0, 3e4)])
def test_missing_crossover_fails_the_run(tmp_path, kfull, kmid):
    # A follower gain of 3e4 keeps the loop gain above 0 dB up to 1 GHz, so the crossover is not found
    code, figures, log = run_dac(tmp_path, 1e-3, kfull, kmid)
    assert code != 0
    assert "does not cross 0 dB" in log
    assert "loop_pm_deg" not in figures
