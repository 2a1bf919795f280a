# Flow report parsing and the flow script's failures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow_post  # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def case(name):
    return (CASES / name).read_text()


def work_folder(folder, report="route_clean.rpt", route_log="route_clean.log", antennas="antennas_clean.log",
                slow="timing_hold_worse.log", fast="timing_setup_worse.log", gate="gate_clean.txt"):
    """Lay out the reports of one flow run as flow/run.sh leaves them; None leaves a file out."""
    places = [
        (report, Path(flow_post.REPORTS) / "5_route_drc.rpt"),
        (route_log, Path(flow_post.LOGS) / "5_2_route.log"),
        (antennas, Path("checks.log")),
        (slow, Path("timing_slow.log")),
        (fast, Path("timing_fast.log")),
        (gate, Path("gate") / "figures.txt"),
    ]
    for name, place in places:
        if name is None:
            continue
        (folder / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / place)
    return folder


def run_post(folder):
    print(f"  flow: post script on {folder.name}", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_post.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, dict(FIGURE_LINE.findall(done.stdout)), done.stderr


# Router report

def test_clean_route_has_no_violations():
    print("  flow: clean router report", flush=True)
    assert flow_post.router_violations(case("route_clean.rpt"), case("route_clean.log")) == 0


def test_router_violations_are_counted():
    print("  flow: router report with two violations", flush=True)
    assert flow_post.router_violations(case("route_two.rpt"), case("route_two.log")) == 2


@pytest.mark.parametrize("report, log", [
    ("route_two.rpt", "route_clean.log"),
    ("route_clean.rpt", "route_two.log"),
    ("route_garbled.rpt", "route_clean.log"),
    ("route_clean.rpt", "route_unfinished.log"),
])
def test_router_reports_that_disagree_or_are_garbled_fail(report, log):
    print(f"  flow: {report} against {log}", flush=True)
    with pytest.raises(flow_post.MeasurementError):
        flow_post.router_violations(case(report), case(log))


# Antenna check

def test_antenna_nets_are_counted():
    print("  flow: antenna logs", flush=True)
    assert flow_post.antenna_violations(case("antennas_clean.log")) == 0
    assert flow_post.antenna_violations(case("antennas_three.log")) == 3


def test_crashed_antenna_check_fails():
    print("  flow: crashed antenna check", flush=True)
    with pytest.raises(flow_post.MeasurementError):
        flow_post.antenna_violations(case("antennas_crashed.log"))


# Slack

@pytest.mark.parametrize("name, slack", [
    ("timing_hold_worse.log", 0.1842),
    ("timing_setup_worse.log", 0.0700),
    ("timing_negative_hold.log", -0.1250),
    ("timing_negative_setup.log", -2.5000),
])
def test_worse_of_setup_and_hold(name, slack):
    print(f"  flow: {name}", flush=True)
    assert flow_post.worst_slack(case(name)) == pytest.approx(slack, abs=1e-6)


@pytest.mark.parametrize("name", [
    "timing_untimed.log",
    "timing_no_paths.log",
    "timing_no_hold.log",
    "timing_no_check_setup.log",
    "timing_garbled.log",
    "timing_unannotated.log",
    "timing_no_annotation.log",
])
def test_incomplete_timing_fails(name):
    print(f"  flow: {name} must be refused", flush=True)
    with pytest.raises(flow_post.MeasurementError):
        flow_post.worst_slack(case(name))


# Gate-level figures

def test_gate_figures_are_read():
    print("  flow: gate-level figures", flush=True)
    assert flow_post.gate_figures(case("gate_clean.txt")) == (0, 0)
    assert flow_post.gate_figures(case("gate_failing.txt")) == (7, 2)


@pytest.mark.parametrize("name", ["gate_no_reset.txt", "gate_garbled.txt"])
def test_incomplete_gate_figures_fail(name):
    print(f"  flow: {name} must be refused", flush=True)
    with pytest.raises(flow_post.MeasurementError):
        flow_post.gate_figures(case(name))


# Whole post script

def test_post_prints_every_figure(tmp_path):
    code, figures, _ = run_post(work_folder(tmp_path))
    assert code == 0
    assert figures == {"violations": "0", "slack_slow_ns": "0.1842", "slack_fast_ns": "0.0700",
                       "gate_failures": "0", "gate_reset_unknowns": "0"}


def test_post_adds_router_and_antenna_violations(tmp_path):
    folder = work_folder(tmp_path, report="route_two.rpt", route_log="route_two.log", antennas="antennas_three.log",
                         slow="timing_negative_hold.log", fast="timing_negative_setup.log", gate="gate_failing.txt")
    code, figures, _ = run_post(folder)
    assert code == 0
    assert figures == {"violations": "5", "slack_slow_ns": "-0.1250", "slack_fast_ns": "-2.5000",
                       "gate_failures": "7", "gate_reset_unknowns": "2"}


@pytest.mark.parametrize("missing", ["report", "route_log", "antennas", "fast", "gate"])
def test_post_fails_on_a_missing_report(tmp_path, missing):
    code, figures, errors = run_post(work_folder(tmp_path, **{missing: None}))
    assert code != 0
    assert "missing" in errors
    assert len(figures) < 5


def test_flow_script_fails_without_the_flow(tmp_path):
    print("  flow: run.sh with FLOW_HOME pointing nowhere", flush=True)
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(tmp_path / "work")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert FIGURE_LINE.findall(done.stdout) == []


# Logic bench on a list of files

def test_logic_bench_takes_a_file_list(tmp_path):
    print("  flow: logic bench on the RTL split over two files", flush=True)
    text = (ROOT / "rtl" / "trim_sar.sv").read_text()
    split = text.index("// Single-vector ports")
    (tmp_path / "first.sv").write_text(text[:split])
    (tmp_path / "second.sv").write_text("`timescale 1ns / 1ps\n" + text[split:])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
                       TRIM_SAR_RTL=f"{tmp_path / 'first.sv'} {tmp_path / 'second.sv'}")
    done = subprocess.run(["bash", str(ROOT / "benches" / "logic.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0
    assert dict(FIGURE_LINE.findall(done.stdout)) == {"failures": "0", "reset_unknowns": "0"}


def test_logic_bench_fails_on_a_missing_list_member(tmp_path):
    print("  flow: logic bench with a missing cell model", flush=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
                       TRIM_SAR_RTL=f"{ROOT / 'rtl' / 'trim_sar.sv'} {tmp_path / 'absent.v'}")
    done = subprocess.run(["bash", str(ROOT / "benches" / "logic.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode != 0
    assert FIGURE_LINE.findall(done.stdout) == []
