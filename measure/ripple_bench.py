# ----------------------------------------------------------------------------
# ripple_bench.py  ripple bench, one ngspice run per supply
# ----------------------------------------------------------------------------

"""Runs bench/ripple.sp once for each rippled supply, side by side, and prints their shifts with the model's beside them.

Each run rebuilds the channel's operating point and reference frames, which costs far less than
the rippled frames, and keeps each run well inside the time allowed to one simulation."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from measure import command_deck, model_bench, model_decks, ngspice_log
from model import equations
from model.equations import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "ripple.sp"
SUPPLIES = {"AVDD": 1, "DVDD": 2, "VSS": 3}
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

FIGURE = re.compile(r"^(opening_shift_mv|shift_mv) = (\S+)  \((.*)\)\s*$")
SELECT = re.compile(r"^\.param rippled=1$", re.M)
SHIFTS = 4

# Peak of the 20 mV square, and the supplies that the model couples
RIPPLE_PEAK = 0.01
MODELLED = ("AVDD", "VSS")


class RippleError(Exception):
    pass


def run_deck(deck_text, deck_folder, header, netlist, supply):
    """The deck for one supply, on the sign-off's models and cells."""
    found = SELECT.findall(deck_text)
    if len(found) != 1:
        raise RippleError(f"{DECK}: no single '.param rippled=1' line to select the supply")
    text = SELECT.sub(f".param rippled={SUPPLIES[supply]}", deck_text)

    try:
        return command_deck.assemble(text, DECK, deck_folder, header, netlist)
    except command_deck.DeckError as error:
        raise RippleError(str(error)) from None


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


def worst(lines):
    """The judged shift of largest magnitude among a run's figure lines."""
    shifts = [float(line.split()[2]) for line in lines if line.startswith("shift_mv = ")]
    if not shifts:
        raise RippleError("no judged shift to compare with the model")
    return max(shifts, key=abs)


def model_coupling(folder, header, netlist):
    """The model's shift in mV for each modelled supply, from its path deck at this corner."""
    integrator = ROOT / "netlist" / "charge_integrator.spice"
    try:
        log = model_bench.ngspice("model_path", model_decks.path_deck(header, netlist, integrator), folder)
        block = model_bench.printed_values(log, "block", "model path run")
        labels = [f"{frequency:g}" for frequency in model_decks.RIPPLE_FREQUENCIES]
        harmonics = [round(frequency / model_decks.RIPPLE_FREQUENCIES[0]) for frequency in model_decks.RIPPLE_FREQUENCIES]
        return {supply: 1000 * equations.ripple_shift(
                    RIPPLE_PEAK, harmonics, model_bench.table(block, f"ripple_{supply.lower()}", labels, "model path run"))
                for supply in MODELLED}
    except ModelError as error:
        raise RippleError(f"model: {error}") from None


def comparison(supply, model, bench):
    """Figure lines of the model's shift against the bench's worst, for one supply."""
    if bench == 0:
        raise RippleError(f"{supply}: the bench's worst shift is 0, so the model has nothing to match")
    return [f"model_shift_mv = {model:.6g}  ({supply}, the model's sampled square at 133 fF, BW 0)",
            f"model_to_bench = {model / abs(bench):.6g}  ({supply}, model {model:.4g} mV against the bench's "
            f"worst {bench:.4g} mV)"]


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
        found = {}
        for supply, (_, _, run_folder) in runs.items():
            try:
                found[supply] = figures((run_folder / "run.log").read_text(errors="replace"), supply)
                print("\n".join(found[supply]))
            except RippleError as error:
                failures.append(f"{error} (see {run_folder / 'run.log'})")
        if failures:
            raise RippleError("; ".join(failures))

        # Model beside the bench
        predicted = model_coupling(folder, header, netlist)
        for supply in MODELLED:
            if supply in found:
                print("\n".join(comparison(supply, predicted[supply], worst(found[supply]))))
    except (RippleError, OSError) as error:
        print(f"ripple_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
