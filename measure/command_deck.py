# ----------------------------------------------------------------------------
# command_deck.py  a bench deck on the sign-off's header and netlist
# ----------------------------------------------------------------------------

import pathlib
import re

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
SUBCKT  = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
CONTROL = re.compile(r"^\.control\s*$", re.I | re.M)
OPTION  = re.compile(r"^\.options?\s.*$", re.I | re.M)


class DeckError(Exception):
    pass


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def assemble(text, name, deck_folder, header, netlist):
    """The deck text on the corner's header and netlist, for a run in a folder of its own.

    An include whose every subcircuit the netlist holds is dropped, since the netlist carries
    that cell as it is simulated (the drawn core extracted). Other includes get absolute paths.
    The header goes just before the .control section, after every .param line of the deck and
    its includes, since ngspice keeps a parameter's last definition and --at must win."""
    given = subcircuits(pathlib.Path(netlist).read_text(errors="replace"))

    def include(match):
        included = (pathlib.Path(deck_folder) / match.group(1)).resolve()
        if not included.is_file():
            raise DeckError(f"{name}: included file {included} does not exist")
        held = subcircuits(included.read_text(errors="replace"))
        if held and held <= given:
            return f"* {match.group(1)} comes from the sign-off netlist"
        return f".include {included}"

    title, _, body = INCLUDE.sub(include, text).partition("\n")
    control = CONTROL.search(body)
    if not control:
        raise DeckError(f"{name}: no .control section to place the header before")

    # The deck's own options follow the header's again, since ngspice keeps the last.
    options = "".join(f"{line}\n" for line in OPTION.findall(body))
    body = f"{body[:control.start()]}.include {header}\n{options}{body[control.start():]}"
    return f"{title}\n.include {netlist}\n{body}"
