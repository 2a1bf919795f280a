# Trim logic against a stand-in analog section
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "top_logic_standin.sp"
TOP = ROOT / "ip" / "ditvlna.sp"
LIBRARY_REFERENCE = "$ROOT/build/rtl/trim_sar.so"
TOP_INCLUDE = ".include $ROOT/ip/ditvlna.sp"
THRESHOLD_LINE = re.compile(r"^\.param threshold_code=\d+$", re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
FIGURES = ["final_code", "done_cycle", "reset_code", "half_on", "done_low_in_reset",
           "clkc_pulses", "clkc_after_done"]
ERROR_MARKS = ["error", "cannot open", "d_cosim failed", "no such vector"]
CORNER_LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]


class RunError(Exception):
    pass


@pytest.fixture
def progress(capsys):
    def report(message):
        with capsys.disabled():
            print(f"  logic stand-in: {message}", flush=True)
    return report


@pytest.fixture(scope="module")
def library():
    subprocess.run(["make", "-f", "mk/rtl.mk", "rtl"], cwd=ROOT, check=True,
                   capture_output=True, timeout=600)
    path = ROOT / "build" / "rtl" / "trim_sar.so"
    assert path.is_file()
    return path


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2"


def write_start_up(folder):
    # Load the kit's compiled MOS and resistor models
    devices = sorted((kit_folder() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not devices:
        raise RunError("no compiled device models in the kit")
    lines = ["set num_threads=1"] + [f"osdi '{path}'" for path in devices]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_header(title):
    pdk = kit_folder()
    models = pdk / "libs.tech" / "ngspice" / "models"
    cells = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [title]
    lines += [f".lib {models / name} {section}" for name, section in CORNER_LIBRARIES]
    lines += [
        f".include {models / 'sg13g2_bondpad.lib'}",
        ".option method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
        f".include {cells}",
    ]
    return "\n".join(lines) + "\n"


def write_run_deck(folder, threshold, library_path):
    # Point a copy of the macro top at the library under test
    top = TOP.read_text()
    if top.count(LIBRARY_REFERENCE) != 1:
        raise RunError("library reference not found in the macro top")
    top_copy = folder / "ditvlna.sp"
    top_copy.write_text(top.replace(LIBRARY_REFERENCE, str(library_path)))

    # Set the threshold and the include
    title, body = DECK.read_text().split("\n", 1)
    if body.count(TOP_INCLUDE) != 1 or len(THRESHOLD_LINE.findall(body)) != 1:
        raise RunError("stand-in deck lacks its include or threshold line")
    body = body.replace(TOP_INCLUDE, f".include {top_copy}")
    body = THRESHOLD_LINE.sub(f".param threshold_code={threshold}", body)

    deck = folder / "run.sp"
    deck.write_text(kit_header(title) + body)
    return deck


def parse_figures(log):
    lowered = log.lower()
    for mark in ERROR_MARKS:
        if mark in lowered:
            raise RunError(f"ngspice log contains '{mark}'")
    figures = {}
    for name, value in FIGURE_LINE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError as exc:
            raise RunError(f"unparsed figure {name} = {value}") from exc
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError(f"figures missing: {', '.join(missing)}")
    return figures


def run_standin(folder, threshold, library_path):
    deck = write_run_deck(folder, threshold, library_path)
    write_start_up(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}")
    return parse_figures(log)


@pytest.mark.parametrize("threshold", [0b100000, 0b011111, 0b000001, 0b111110])
def test_search_finds_threshold(tmp_path, library, progress, threshold):
    progress(f"threshold {threshold:06b}, simulating")
    figures = run_standin(tmp_path, threshold, library)
    progress(f"threshold {threshold:06b}, final code {int(figures['final_code']):06b}, "
             f"DONE at cycle {figures['done_cycle']:.1f}")

    assert figures["final_code"] == threshold
    assert 24 <= figures["done_cycle"] <= 26
    assert figures["reset_code"] == 0b100000
    assert figures["done_low_in_reset"] == 1
    assert figures["half_on"] == 1
    assert figures["clkc_pulses"] == 6
    assert figures["clkc_after_done"] == 0


def test_missing_library_fails(tmp_path, progress):
    progress("missing library, simulating")
    with pytest.raises(RunError):
        run_standin(tmp_path, 0b100000, tmp_path / "absent" / "trim_sar.so")
    progress("missing library rejected")


def test_garbled_library_fails(tmp_path, progress):
    garbled = tmp_path / "trim_sar.so"
    garbled.write_text("not a shared library\n")
    progress("garbled library, simulating")
    with pytest.raises(RunError):
        run_standin(tmp_path, 0b100000, garbled)
    progress("garbled library rejected")


def test_garbled_log_fails():
    with pytest.raises(RunError):
        parse_figures("final_code = 32\ndone_cycle = 24.7\n")
    with pytest.raises(RunError):
        parse_figures("final_code = 3x2\n")
    with pytest.raises(RunError):
        parse_figures("Error: no such vector t_done\nfinal_code = 32\n")
