# Datasheet plot script inputs
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
OUTPUTS = ["ds_sdd21.png", "ds_sdd11.png", "ds_nf.png", "ds_stage_currents.png", "ds_linearity.png",
           "ds_model_spectrum.png"]


def make_runs(folder, sparam="sparam_flat.dat", noise="noise_3db.dat"):
    runs = folder / "runs"
    for corner in CORNERS:
        for bench, case, name in (("sparam", sparam, "sparam.dat"), ("noise", noise, "noise.dat"),
                                  ("model", noise, "noise.dat")):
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


def make_linearity(folder):
    linearity = folder / "linearity"
    for corner in CORNERS:
        model = linearity / "spec" / "model" / corner
        model.mkdir(parents=True)
        rows = [f"{level} 0.01 3.0 {18 - 0.01 * (level + 40) ** 2:.3f}" for level in (-40, -28, -22, -16)]
        (model / "compression.dat").write_text("pin_dbm vin_amplitude port_gain transducer_gain_db\n" + "\n".join(rows) + "\n")
        sweep = linearity / "linearity" / corner
        sweep.mkdir(parents=True)
        (sweep / "single_tone.csv").write_text("pin_dbm,gain_db\n-40,18.0\n-30,17.9\n-20,17.0\n")
        (sweep / "two_tone.csv").write_text("tone_dbm,iip3_dbm\n-45,-10.0\n-35,-10.1\n-25,-10.5\n")
    return linearity


def make_spectrum(folder, text="freq_ghz,transistor_s21_db,model_s21_db,transistor_nf_db,model_nf_db\n"
                               "40,0.0,12.0,10.0,4.4\n61,18.0,18.1,4.4,4.4\n80,12.0,14.0,5.0,4.4\n"):
    spectrum = folder / "spectrum"
    for corner in CORNERS:
        (spectrum / corner).mkdir(parents=True)
        (spectrum / corner / "spectrum.csv").write_text(text)
    return spectrum


def run_plots(folder, runs, values, linearity=None, spectrum=None):
    print(f"  plots: runs {runs.name}, mismatch {values.name}", flush=True)
    (folder / "doc" / "img").mkdir(parents=True, exist_ok=True)
    linearity = linearity or (folder / "linearity" if (folder / "linearity").exists() else make_linearity(folder))
    spectrum = spectrum or (folder / "spectrum" if (folder / "spectrum").exists() else make_spectrum(folder))
    return subprocess.run([sys.executable, str(SCRIPT), "--datasheet", "--runs", str(runs), "--mismatch", str(values),
                           "--linearity", str(linearity), "--spectrum", str(spectrum)],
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


@pytest.mark.parametrize("bench, corner", [("sparam", "ff_cold"), ("model", "ss_hot")])
def test_missing_corner_fails(tmp_path, bench, corner):
    runs = make_runs(tmp_path)
    shutil.rmtree(runs / bench / corner)
    done = run_plots(tmp_path, runs, make_values(tmp_path))
    assert done.returncode != 0
    assert corner in done.stderr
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


def test_missing_linearity_sweep_fails(tmp_path):
    linearity = make_linearity(tmp_path)
    (linearity / "linearity" / "ss_cold" / "two_tone.csv").unlink()
    done = run_plots(tmp_path, make_runs(tmp_path), make_values(tmp_path), linearity=linearity)
    assert done.returncode != 0
    assert "ss_cold" in done.stderr and "file is missing" in done.stderr
    assert written(tmp_path) == []


def test_missing_transistor_compression_fails(tmp_path):
    linearity = make_linearity(tmp_path)
    (linearity / "spec" / "model" / "tt" / "compression.dat").unlink()
    done = run_plots(tmp_path, make_runs(tmp_path), make_values(tmp_path), linearity=linearity)
    assert done.returncode != 0
    assert written(tmp_path) == []


def test_garbled_spectrum_fails(tmp_path):
    spectrum = make_spectrum(tmp_path, text="freq_ghz,transistor_s21_db\n40,abc\n61,18\n")
    done = run_plots(tmp_path, make_runs(tmp_path), make_values(tmp_path), spectrum=spectrum)
    assert done.returncode != 0
    assert written(tmp_path) == []
