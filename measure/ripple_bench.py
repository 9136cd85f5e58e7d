# ----------------------------------------------------------------------------
# ripple_bench.py  ripple bench, one ngspice run per supply
# ----------------------------------------------------------------------------

"""Runs bench/ripple.sp once for each rippled supply, side by side, and prints their shifts.

Each run rebuilds the channel's operating point and reference frames, which costs far less than
the rippled frames, and keeps each run well inside the time allowed to one simulation."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from measure import ngspice_log

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "ripple.sp"
SUPPLIES = {"AVDD": 1, "DVDD": 2, "VSS": 3}
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

FIGURE = re.compile(r"^(opening_shift_mv|shift_mv) = (\S+)  \((.*)\)\s*$")
SELECT = re.compile(r"^\.param rippled=1$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
CONTROL = re.compile(r"^\.control\s*$", re.I | re.M)
SHIFTS = 4


class RippleError(Exception):
    pass


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def run_deck(deck_text, deck_folder, header, netlist, supply):
    """The deck for one supply, on the sign-off's models and cells.

    An include whose every subcircuit the sign-off's netlist holds is dropped, since the netlist
    carries that cell as it is simulated (the drawn core extracted). Other includes get absolute
    paths, since the run starts in a folder of its own. The header goes just before the .control
    section, after every .param line of the deck and its includes."""
    found = SELECT.findall(deck_text)
    if len(found) != 1:
        raise RippleError(f"{DECK}: no single '.param rippled=1' line to select the supply")
    text = SELECT.sub(f".param rippled={SUPPLIES[supply]}", deck_text)

    given = subcircuits(pathlib.Path(netlist).read_text(errors="replace"))

    def include(match):
        path = (deck_folder / match.group(1)).resolve()
        if not path.is_file():
            raise RippleError(f"{DECK}: included file {path} does not exist")
        held = subcircuits(path.read_text(errors="replace"))
        if held and held <= given:
            return f"* {match.group(1)} comes from the sign-off netlist"
        return f".include {path}"

    text = INCLUDE.sub(include, text)
    title, _, body = text.partition("\n")

    # ngspice keeps a parameter's last definition, so the header's --at lines must follow the
    # deck's own and the record's .param lines to take effect.
    control = CONTROL.search(body)
    if not control:
        raise RippleError(f"{DECK}: no .control line to place the header before")
    body = f"{body[:control.start()]}.include {header}\n{body[control.start():]}"
    return f"{title}\n.include {netlist}\n{body}"


def figures(log_text, supply):
    """The opening shift and the four judged shifts of one run's log, named by supply."""
    bad = ngspice_log.failure_line(log_text)
    if bad:
        raise RippleError(f"{supply}: the run printed an error: {bad}")
    if not ngspice_log.finished(log_text):
        raise RippleError(f"{supply}: the run printed no rusage line, so it did not finish")

    lines = []
    counts = {"opening_shift_mv": 0, "shift_mv": 0}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, where = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise RippleError(f"{supply}: {name} is no number: {value}") from None
        if number != number:
            raise RippleError(f"{supply}: {name} is not a number (nan)")
        counts[name] += 1
        lines.append(f"{name} = {number:.6g}  ({supply}, {where})")
    if counts != {"opening_shift_mv": 1, "shift_mv": SHIFTS}:
        raise RippleError(f"{supply}: expected one opening shift and {SHIFTS} shifts, found "
                          f"{counts['opening_shift_mv']} and {counts['shift_mv']}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="ripple_bench", description=__doc__.splitlines()[0])
    parser.add_argument("--supplies", nargs="+", choices=list(SUPPLIES), default=list(SUPPLIES))
    options = parser.parse_args(arguments)

    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"ripple_bench: error: {', '.join(missing)} not set (the sign-off's command bench sets them)",
              file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    try:
        for path in (DECK, pathlib.Path(header), pathlib.Path(netlist)):
            if not path.is_file():
                raise RippleError(f"{path} is not a file")
        deck_text = DECK.read_text()

        # Runs
        runs = {}
        for supply in options.supplies:
            run_folder = folder / supply.lower()
            run_folder.mkdir(parents=True, exist_ok=True)
            (run_folder / "run.sp").write_text(run_deck(deck_text, DECK.parent, header, netlist, supply))
            log = open(run_folder / "run.log", "w")
            runs[supply] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder,
                                             stdout=log, stderr=subprocess.STDOUT), log, run_folder)

        failures = []
        for supply, (process, log, run_folder) in runs.items():
            code = process.wait()
            log.close()
            if code != 0:
                failures.append(f"{supply}: ngspice exited with {code} (see {run_folder / 'run.log'})")

        # Figures
        for supply, (_, _, run_folder) in runs.items():
            try:
                print("\n".join(figures((run_folder / "run.log").read_text(errors="replace"), supply)))
            except RippleError as error:
                failures.append(f"{error} (see {run_folder / 'run.log'})")
        if failures:
            raise RippleError("; ".join(failures))
    except (RippleError, OSError) as error:
        print(f"ripple_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
