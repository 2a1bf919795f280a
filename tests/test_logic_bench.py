# Logic bench against known faults
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_sar.sv"
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$", re.M)


@pytest.fixture
def progress(capsys):
    def report(message):
        with capsys.disabled():
            print(f"  logic bench: {message}", flush=True)
    return report


def run_bench(folder, rtl):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), TRIM_SAR_RTL=str(rtl))
    result = subprocess.run(["bash", str(ROOT / "benches" / "logic.sh")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, {name: int(value) for name, value in FIGURE_LINE.findall(result.stdout)}


def mutant(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = folder / "trim_sar_mutant.sv"
    path.write_text(text.replace(old, new))
    return path


def test_clean_rtl_passes(tmp_path, progress):
    progress("clean RTL")
    code, figures = run_bench(tmp_path, RTL)
    assert code == 0
    assert figures == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("old, new", [
    ("if (dec)", "if (!dec)"),
    ("phase == 2'd3", "phase == 2'd2"),
    ("end else if (!done) begin", "end else if (1'b1) begin"),
    ("code      <= 6'b100000;", "code      <= 6'b000000;"),
])
def test_search_faults_are_caught(tmp_path, old, new, progress):
    progress(f"mutant '{new}'")
    code, figures = run_bench(tmp_path, mutant(tmp_path, old, new))
    assert code == 0
    assert figures["failures"] > 0


def test_reset_fault_is_caught(tmp_path, progress):
    progress("DONE left out of reset")
    code, figures = run_bench(tmp_path, mutant(tmp_path, "done      <= 1'b0;", "done      <= done;"))
    assert code == 0
    assert figures["reset_unknowns"] > 0


def test_missing_rtl_fails(tmp_path, progress):
    progress("missing RTL")
    code, figures = run_bench(tmp_path, tmp_path / "absent.sv")
    assert code != 0
    assert "failures" not in figures
