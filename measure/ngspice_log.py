# ----------------------------------------------------------------------------
# ngspice_log.py  failure lines and analysis time of an ngspice log
# ----------------------------------------------------------------------------

import re

# Lines of an ngspice log that make its results worthless
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|failed!|simulation\(s\) aborted|[Tt]imestep too small|"
                    r"no such vector|measure .* failed|[Uu]ndefined parameter|[Uu]nable to open|is not a valid|"
                    r"Too (few|many) parameters")

# ngspice's rusage line, printed at the end of a run that finished
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


def failure_line(text):
    """The first line of a run's log that voids its results, or None."""
    for line in text.splitlines():
        if FAILED.search(line):
            return line.strip()
    return None


def finished(text):
    """Whether a run's log ends with ngspice's rusage line."""
    return bool(ANALYSIS_LINE.search(text))
