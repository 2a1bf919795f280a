# Datasheet plot script inputs
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
OUTPUTS = ["ds_sdd21.png", "ds_sdd11.png", "ds_nf.png", "ds_stage_currents.png"]


def make_runs(folder, sparam="sparam_flat.dat", noise="noise_3db.dat"):
    runs = folder / "runs"
    for corner in CORNERS:
        for bench, case, name in (("sparam", sparam, "sparam.dat"), ("noise", noise, "noise.dat")):
            target = runs / bench / corner
            target.mkdir(parents=True)
            shutil.copy(CASES / case, target / name)
    return runs


def make_values(folder, samples=100):
    lines = ["row,where,value,unit,netlist"]
    for row in ("stage1_spread", "stage2_spread"):
        lines += [f"{row},tt sample {index},{(index % 7) - 3},%,schematic" for index in range(1, samples + 1)]
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_plots(folder, runs, values):
    print(f"  plots: runs {runs.name}, mismatch {values.name}", flush=True)
    (folder / "doc" / "img").mkdir(parents=True, exist_ok=True)
    return subprocess.run([sys.executable, str(SCRIPT), "--datasheet", "--runs", str(runs), "--mismatch", str(values)],
                          cwd=folder, capture_output=True, text=True)


def written(folder):
    return sorted(path.name for path in (folder / "doc" / "img").glob("*.png"))


def test_complete_inputs_draw_every_curve(tmp_path):
    done = run_plots(tmp_path, make_runs(tmp_path), make_values(tmp_path))
    assert done.returncode == 0, done.stderr
    assert written(tmp_path) == sorted(OUTPUTS)


def test_missing_run_folder_fails(tmp_path):
    done = run_plots(tmp_path, tmp_path / "absent", make_values(tmp_path))
    assert done.returncode != 0
    assert "file is missing" in done.stderr
    assert written(tmp_path) == []


def test_missing_corner_fails(tmp_path):
    runs = make_runs(tmp_path)
    shutil.rmtree(runs / "noise" / "ff_cold")
    done = run_plots(tmp_path, runs, make_values(tmp_path))
    assert done.returncode != 0
    assert "ff_cold" in done.stderr
    assert written(tmp_path) == []


def test_garbled_sparam_fails(tmp_path):
    done = run_plots(tmp_path, make_runs(tmp_path, sparam="sparam_garbled.dat"), make_values(tmp_path))
    assert done.returncode != 0
    assert written(tmp_path) == []


def test_missing_mismatch_fails_before_drawing(tmp_path):
    done = run_plots(tmp_path, make_runs(tmp_path), tmp_path / "absent.csv")
    assert done.returncode != 0
    assert "file is missing" in done.stderr
    assert written(tmp_path) == []


def test_short_mismatch_run_fails(tmp_path):
    done = run_plots(tmp_path, make_runs(tmp_path), make_values(tmp_path, samples=10))
    assert done.returncode != 0
    assert written(tmp_path) == []
