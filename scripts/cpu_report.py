# ----------------------------------------------------------------------------
# cpu_report.py  ngspice analysis time of every sign-off run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def run_seconds(log):
    """Analysis seconds of one ngspice run from its rusage line (elapsed, not CPU), or None."""
    seconds = None
    for line in log.read_text(errors="replace").splitlines():
        found = ANALYSIS_LINE.match(line.strip())
        if found:
            seconds = float(found.group(1))
    return seconds


def report(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SystemExit(f"cpu_report: error: {folder}: no such folder")
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise SystemExit(f"cpu_report: error: {folder}: no run.log below it")

    lines = []
    total = 0.0
    missing = 0
    for log in logs:
        seconds = run_seconds(log)
        name = str(log.parent.relative_to(folder))
        if seconds is None:
            missing += 1
            lines.append(f"{name:60s}  no rusage line")
        else:
            total += seconds
            lines.append(f"{name:60s}  {seconds:9.1f} s")
    lines.append(f"{'sum of ' + str(len(logs) - missing) + ' runs':60s}  {total:9.1f} s = {total / 60:.1f} min")
    if missing:
        lines.append(f"{missing} runs printed no rusage line and are not in the sum")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="cpu_report")
    parser.add_argument("folders", nargs="+", help="signoff output folders, e.g. build/signoff/channel")
    options = parser.parse_args(arguments)
    for folder in options.folders:
        print(f"cpu_report: {folder}")
        print("\n".join(report(folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
