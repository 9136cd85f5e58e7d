# ----------------------------------------------------------------------------
# test_cpu_report.py  analysis time of the sign-off runs
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "cpu_report.py"
spec = importlib.util.spec_from_file_location("cpu_report", SCRIPT)
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


def write_log(folder, name, seconds):
    run = folder / name
    run.mkdir(parents=True)
    text = "Note: Simulation executed from .control section\n"
    if seconds is not None:
        text = f"cds_out_v = 0.5\nTotal analysis time (seconds) = {seconds}\n" + text
    (run / "run.log").write_text(text)


def test_runs_are_listed_and_summed(tmp_path):
    write_log(tmp_path, "spec/chain/typical", 120.5)
    write_log(tmp_path, "spec/chain/slow_cold", 59.5)
    lines = cpu_report.report(tmp_path)
    assert any("spec/chain/typical" in line and "120.5 s" in line for line in lines)
    assert "180.0 s = 3.0 min" in lines[-1]


def test_run_without_rusage_is_named_and_left_out(tmp_path):
    write_log(tmp_path, "spec/chain/typical", 60)
    write_log(tmp_path, "spec/chain/fast_hot", None)
    lines = cpu_report.report(tmp_path)
    assert any("fast_hot" in line and "no rusage line" in line for line in lines)
    assert "1 runs printed no rusage line" in lines[-1]
    assert "60.0 s = 1.0 min" in lines[-2]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such folder"):
        cpu_report.report(tmp_path / "absent")


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run.log"):
        cpu_report.report(tmp_path)
