# ----------------------------------------------------------------------------
# datasheet_sim.py  bench runs behind the datasheet plots
# ----------------------------------------------------------------------------

"""Runs one bench at one corner through `signoff sim`, over a sweep of deck parameters, and
returns each run's folder and printed figures. A run that printed no figures fails the whole
call, as does a missing run, a missing folder or a sweep point that signoff did not run."""

import itertools
import os
import pathlib
import re
import subprocess

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Numbers and printed lines
# ----------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number such as 30p, 1.0 or 2.5meg, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise RunError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def key(settings):
    """A sweep point as a hashable key, with numbers rounded so that 1 and 1.0 agree."""
    return tuple(sorted((name, float(f"{value:.9g}")) for name, value in settings.items()))


def parse_value(text):
    """A printed figure, a number or a range low..high."""
    if ".." in text:
        low, high = text.split("..", 1)
        return (float(low), float(high))
    return float(text)


def parse_line(line, bench, corner):
    """Settings and figures of one line that signoff sim printed for a run.

    Returns None for a line of another kind, and raises for a run that printed no figures."""
    prefix = f"{bench} {corner}"
    if not (line.startswith(prefix + ":") or line.startswith(prefix + " ")) or ": " not in line:
        return None
    head, body = line.split(": ", 1)
    settings = {}
    for word in head.split()[2:]:
        if "=" not in word:
            return None
        name, value = word.split("=", 1)
        settings[name] = spice_number(value)
    body = re.sub(r" and \d+ more$", "", body.strip())
    figures = {}
    for item in body.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        if not match:
            raise RunError(f"{bench} {corner} {settings}: no figures, signoff printed: {body}")
        try:
            figures[match[1]] = parse_value(match[2])
        except ValueError:
            raise RunError(f"{bench} {corner} {settings}: '{item}' is not a figure") from None
    return settings, figures


def header_settings(path, names):
    """Values of the swept parameters that signoff wrote into a run's deck, one .param line each."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)=(\S+)\s*", line)
        if match and match[1] in names:
            value = spice_number(match[2])
            if found.get(match[1], value) != value:
                raise RunError(f"{path}: {match[1]} is set to {found[match[1]]:g} and to {value:g}")
            found[match[1]] = value
    missing = set(names) - set(found)
    if missing:
        raise RunError(f"{path}: no .param for {', '.join(sorted(missing))} in its header")
    return found


def figure(figures, name, where=""):
    if name not in figures:
        raise RunError(f"{where}: no figure {name} (has {', '.join(figures)})")
    value = figures[name]
    if isinstance(value, tuple):
        raise RunError(f"{where}: {name} was printed more than once")
    return value


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, bench, corner, out, sweep=None, jobs=2):
    """Runs BENCH at CORNER over every combination of sweep (name: list of values).

    Returns {key(settings): (folder, figures)}. signoff exits 1 when a specification row is
    missed at a sweep point, which is no failure of the run, so the printed lines decide."""
    sweep = dict(sweep or {})
    out = pathlib.Path(out)
    words = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", str(jobs)]
    for name, values in sweep.items():
        words += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(words, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    if result.returncode not in (0, 1):
        tail = "\n".join(output.splitlines()[-10:])
        raise RunError(f"{' '.join(words)} exited {result.returncode}:\n{tail}")

    printed = {}
    for line in output.splitlines():
        parsed = parse_line(line, bench, corner)
        if parsed:
            settings, figures = parsed
            printed[key(settings)] = figures

    expected = [dict(zip(sweep, values)) for values in itertools.product(*sweep.values())]
    expected = [{name: spice_number(str(value)) for name, value in point.items()} for point in expected]
    missing = [point for point in expected if key(point) not in printed]
    if missing or not printed:
        tail = "\n".join(output.splitlines()[-10:])
        raise RunError(f"{bench} {corner}: no figures for {missing or 'the run'}:\n{tail}")

    folders = {}
    root = out / "spec" / bench
    if not root.is_dir():
        raise RunError(f"{root}: no run folders")
    for folder in sorted(path for path in root.iterdir() if path.is_dir()):
        settings = header_settings(folder / "run.sp", list(sweep))
        folders[key(settings)] = folder
    runs = {}
    for point in expected:
        if key(point) not in folders:
            raise RunError(f"{root}: no run folder for {point}")
        runs[key(point)] = (folders[key(point)], printed[key(point)])
    return runs


def only_run(runs):
    """The single run of an unswept call."""
    if len(runs) != 1:
        raise RunError(f"{len(runs)} runs where one was expected")
    return next(iter(runs.values()))


def commit():
    """Short hash of HEAD, marked when the sources have changes, for the plots' captions.

    doc/ is left out, since it holds the plots that the scripts rewrite and text that no run reads."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise RunError("not in a git checkout")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                             ":(exclude)doc"], capture_output=True, text=True)
    return head.stdout.strip() + (" with changes" if status.stdout.strip() else "")
