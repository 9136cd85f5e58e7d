# ----------------------------------------------------------------------------
# test_flow_figures.py  figures of the sequencer's flow from made reports
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess

import pytest

from measure import flow_figures
from measure.figures import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent

REPORT = """[INFO RCX-0045] Extract 254 nets, 1187 rsegs, 1187 caps, 1119 ccs
slow corner: setup slack 6.708 ns, hold slack 0.245 ns
fast corner: setup slack 7.348 ns, hold slack 0.098 ns
[INFO ANT-0002] Found 0 net violations.
antenna violations: 0 nets
"""

ROUTE_LOG = """[INFO DRT-0195] Start detail routing.
    Completing 60% with 5 violations.
    Completing 100% with {count} violations.
[INFO DRT-0199]   Number of violations = {count}.
"""

VIOLATION = """  violation type: Short
    srcs: net12 net40
    bbox = ( 40.1, 22.68 ) - ( 40.3, 22.9 ) on Layer Metal2
"""


def figures(tmp_path, capsys, report, drc="", route_log=None):
    report_path = tmp_path / "flow_report.log"
    report_path.write_text(report)
    drc_path = tmp_path / "5_route_drc.rpt"
    drc_path.write_text(drc)
    log_path = tmp_path / "5_2_route.log"
    log_path.write_text(ROUTE_LOG.format(count=drc.count("violation type:")) if route_log is None else route_log)
    code = flow_figures.main([str(report_path), "--drc", str(drc_path), "--route-log", str(log_path)])
    output = capsys.readouterr()
    values = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return code, values, output.err


def test_worst_corner_is_printed(tmp_path, capsys):
    code, values, _ = figures(tmp_path, capsys, REPORT)
    assert code == 0
    assert values == {"setup_slack_ns": "6.708", "hold_slack_ns": "0.098", "route_violations": "0"}


def test_negative_slack_is_printed_as_it_is(tmp_path, capsys):
    report = REPORT.replace("setup slack 6.708", "setup slack -0.412").replace("hold slack 0.098", "hold slack -0.020")
    code, values, _ = figures(tmp_path, capsys, report)
    assert code == 0
    assert values["setup_slack_ns"] == "-0.412"
    assert values["hold_slack_ns"] == "-0.020"


def test_router_and_antenna_violations_add_up(tmp_path, capsys):
    report = REPORT.replace("antenna violations: 0 nets", "antenna violations: 2 nets")
    code, values, _ = figures(tmp_path, capsys, report, VIOLATION * 3)
    assert code == 0
    assert values["route_violations"] == "5"


@pytest.mark.parametrize("report", [
    "",
    REPORT.replace("fast corner", "typical corner"),
    REPORT + "slow corner: setup slack 6.708 ns, hold slack 0.245 ns\n",
    REPORT.replace("6.708", "nan"),
    REPORT.replace("6.708", "1e+30"),
    REPORT.replace("antenna violations: 0 nets\n", ""),
])
def test_garbled_report_fails(tmp_path, capsys, report):
    code, values, error = figures(tmp_path, capsys, report)
    assert code == 2
    assert values == {}
    assert "flow_figures: error" in error


@pytest.mark.parametrize("route_log", ["", "garbage\n", ROUTE_LOG.format(count=3),
                                       ROUTE_LOG.format(count="three")])
def test_router_log_that_disagrees_with_its_report_fails(tmp_path, capsys, route_log):
    code, values, error = figures(tmp_path, capsys, REPORT, "", route_log)
    assert code == 2
    assert values == {}
    assert "flow_figures: error" in error


def test_missing_router_report_fails(tmp_path, capsys):
    report = tmp_path / "flow_report.log"
    report.write_text(REPORT)
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG.format(count=0))
    assert flow_figures.main([str(report), "--drc", str(tmp_path / "absent.rpt"), "--route-log", str(log)]) == 2
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(MeasureError, match="no such file"):
        flow_figures.route_violations(tmp_path / "absent.rpt", log)
    with pytest.raises(MeasureError, match="no such file"):
        flow_figures.route_violations(log, tmp_path / "absent.log")


# ----------------------------------------------------------------------------
# Flow script
# ----------------------------------------------------------------------------

def test_flow_script_fails_without_the_flow(tmp_path):
    environment = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ.get("PDK_ROOT", str(tmp_path)),
                   "SIGNOFF_DIR": str(tmp_path / "run")}
    run = subprocess.run(["bash", str(ROOT / "logic" / "flow.sh")], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "FLOW_HOME is not set" in run.stderr
    assert "setup_slack_ns" not in run.stdout


def test_flow_script_fails_on_a_platform_without_its_liberty(tmp_path):
    environment = {"PATH": os.environ["PATH"], "PDK_ROOT": str(tmp_path), "FLOW_HOME": str(tmp_path / "nokit"),
                   "SIGNOFF_DIR": str(tmp_path / "run")}
    run = subprocess.run(["bash", str(ROOT / "logic" / "flow.sh")], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "no such file" in run.stderr
