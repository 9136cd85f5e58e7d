# ----------------------------------------------------------------------------
# test_logic_bench.py  the sequencer's reset test and bench script
# ----------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def copy_project(tmp_path):
    for folder in ("rtl", "logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def reset_test(project):
    program = project / "reset.vvp"
    sources = [project / "logic" / "sequencer_outputs.sv", project / "logic" / "sequencer_reset_test.sv",
               project / "rtl" / "sequencer.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "sequencer_reset_test"]
                   + [str(source) for source in sources], check=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, run.stdout
    return int(lines[0].split(" = ")[1]), run.stdout


def test_sequencer_outputs_are_known_from_reset_on(tmp_path):
    count, output = reset_test(copy_project(tmp_path))
    assert count == 0, output


def test_register_without_reset_is_caught(tmp_path):
    project = copy_project(tmp_path)
    patch = ROOT / "tests" / "faults" / "hold_count_no_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)
    count, output = reset_test(project)
    assert count == 1
    assert "UNKNOWN int_reset_n" in output


def test_bench_script_fails_when_the_design_does_not_compile(tmp_path):
    project = copy_project(tmp_path)
    design = project / "rtl" / "sequencer.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    run = subprocess.run(["bash", str(project / "logic" / "bench.sh")], capture_output=True, text=True,
                         env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run")})
    assert run.returncode != 0
    assert "failures = " not in run.stdout


def test_stimulus_without_resets_fails_on_coverage(tmp_path):
    project = copy_project(tmp_path)
    patch = ROOT / "tests" / "cases" / "random_pins_without_resets.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)
    run = subprocess.run(["bash", str(project / "logic" / "bench.sh")], capture_output=True, text=True,
                         env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run")})
    assert run.returncode == 0, run.stderr
    assert "FAIL coverage: no reset between clock edges in the random runs" in run.stdout
    assert "failures = 1" in run.stdout.splitlines()
