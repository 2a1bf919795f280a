# Trim spread script
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mismatch_stats.py"
TABLE_LINE = re.compile(r"^stage (\d)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)$", re.M)


def write_values(folder, stage1, stage2, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for row, values in (("stage1_spread", stage1), ("stage2_spread", stage2)):
        lines += [f"{row},tt sample {index},{value},%,schematic" for index, value in enumerate(values, start=1)]
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run_script(path, samples):
    print(f"  mismatch stats: {path.name} with {samples} samples", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--samples", str(samples)],
                          capture_output=True, text=True)


def table(done):
    assert done.returncode == 0, done.stderr
    rows = {int(stage): tuple(map(float, fields[1:])) for stage, *fields in TABLE_LINE.findall(done.stdout)}
    # mean, sigma, worst and its sample for each stage
    assert sorted(rows) == [1, 2], done.stdout
    return rows


def test_known_answer(tmp_path):
    path = write_values(tmp_path, [1.0, -3.0, 2.0], [0.5, 0.5, 2.0])
    rows = table(run_script(path, 3))
    mean, sigma, worst, sample = rows[1]
    assert mean == pytest.approx(0.0, abs=1e-3)
    assert sigma == pytest.approx(math.sqrt(7), abs=1e-3)
    assert worst == pytest.approx(-3.0)
    assert sample == 2
    mean, sigma, worst, sample = rows[2]
    assert mean == pytest.approx(1.0, abs=1e-3)
    assert sigma == pytest.approx(math.sqrt(0.75), abs=1e-3)
    assert worst == pytest.approx(2.0)
    assert sample == 3


@pytest.mark.parametrize("values, worst", [
    ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0), ([-3.0, 1.0], -3.0), ([1.0, -3.0], -3.0),
])
def test_worst_keeps_sign_in_both_orders(tmp_path, values, worst):
    rows = table(run_script(write_values(tmp_path, values, values[::-1]), 2))
    assert rows[1][2] == pytest.approx(worst)
    assert rows[2][2] == pytest.approx(worst)


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "values.csv", 3)
    assert done.returncode != 0
    assert "missing" in done.stderr


@pytest.mark.parametrize("extra", [
    "stage1_spread,tt sample 4\n",
    "stage1_spread,tt sample 4,1.0e,%,schematic\n",
    "stage1_spread,tt sample 4,nan,%,schematic\n",
    "stage1_spread,tt sample 2,0.5,%,schematic\n",
])
def test_garbled_line_fails(tmp_path, extra):
    path = write_values(tmp_path, [1.0, -3.0, 2.0], [0.5, 0.5, 2.0], extra)
    assert run_script(path, 3).returncode != 0


def test_garbled_header_fails(tmp_path):
    path = write_values(tmp_path, [1.0, 2.0], [1.0, 2.0])
    path.write_text(path.read_text().replace("row,where", "row;where"))
    assert run_script(path, 2).returncode != 0


def test_missing_samples_fail(tmp_path):
    path = write_values(tmp_path, [1.0, -3.0, 2.0], [0.5, 0.5])
    done = run_script(path, 3)
    assert done.returncode != 0
    assert "stage2_spread" in done.stderr


def test_missing_stage_fails(tmp_path):
    path = write_values(tmp_path, [1.0, -3.0, 2.0], [])
    assert run_script(path, 3).returncode != 0

