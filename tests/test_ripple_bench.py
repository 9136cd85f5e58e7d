# ----------------------------------------------------------------------------
# test_ripple_bench.py  decks and figures of the ripple runs
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from measure import ripple_bench as ripple

GOOD_LOG = """Note: Simulation executed from .control section
opening_shift_mv = 0.209362  (window opened in this frame)
shift_mv = 1.10857  (before sample at 0 ns of the period, after at 50 ns)
shift_mv = 1.55875  (10 and 60 ns)
shift_mv = 1.97216  (20 and 70 ns)
shift_mv = 0.729541  (30 and 80 ns)
Total analysis time (seconds) = 696.103
"""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.fixture
def parts(tmp_path):
    deck_folder = tmp_path / "bench"
    deck_folder.mkdir()
    (tmp_path / "core.spice").write_text(".subckt core a b\nr1 a b 1\n.ends core\n")
    (tmp_path / "chip.spice").write_text(".subckt chip a\nxcore a 0 core\n.ends chip\n")
    (deck_folder / "hold.inc").write_text(".ic v(a)=0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CORE a b\nc1 a b 1f\n.ends CORE\n")
    deck = ("* ripple deck\n.include ../core.spice\n.include ../chip.spice\n.include hold.inc\n"
            ".param rippled=1\n.control\nrun\n.endc\n.end\n")
    return deck, deck_folder, netlist


def test_deck_selects_supply_and_drops_netlist_cells(parts, tmp_path):
    deck, deck_folder, netlist = parts
    text = ripple.run_deck(deck, deck_folder, "/h/header.spice", str(netlist), "VSS")
    lines = text.splitlines()
    assert lines[:2] == ["* ripple deck", f".include {netlist}"]
    assert lines.index(".include /h/header.spice") == lines.index(".control") - 1
    assert lines.index(".include /h/header.spice") > lines.index(".param rippled=3")
    assert ".param rippled=3" in lines
    assert ".param rippled=1" not in lines
    assert f".include {(tmp_path / 'core.spice').resolve()}" not in lines
    assert f".include {(tmp_path / 'chip.spice').resolve()}" in lines
    assert f".include {(deck_folder / 'hold.inc').resolve()}" in lines


def test_deck_without_selector_fails(parts):
    deck, deck_folder, netlist = parts
    with pytest.raises(ripple.RippleError, match="rippled"):
        ripple.run_deck(deck.replace(".param rippled=1\n", ""), deck_folder, "h", str(netlist), "AVDD")


def test_deck_without_control_fails(parts):
    deck, deck_folder, netlist = parts
    with pytest.raises(ripple.RippleError, match="control"):
        ripple.run_deck(deck.replace(".control\nrun\n.endc\n", ""), deck_folder, "h", str(netlist), "AVDD")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")
def test_header_parameter_overrides_deck_and_include(tmp_path):
    # A parameter of the header (an --at setting) must win over the deck's and its include's
    # definitions, also where another parameter's expression uses it.
    deck_folder = tmp_path / "bench"
    deck_folder.mkdir()
    (deck_folder / "record.inc").write_text(".param delay=2n\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    header = tmp_path / "header.spice"
    header.write_text(".param delay=7n\n")
    deck = ("* order test\n.param rippled=1\n.param delay=0\n.include record.inc\n"
            ".param open={100n+delay}\nvopen n 0 {open}\nr n 0 1k\n"
            ".control\nop\nlet opened = v(n) * 1e9\necho \"opened = $&opened\"\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(ripple.run_deck(deck, deck_folder, str(header), str(netlist), "VSS"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    opened = [line for line in result.stdout.splitlines() if line.startswith("opened = ")]
    assert opened and float(opened[0].split()[-1]) == pytest.approx(107)


def test_deck_with_missing_include_fails(parts):
    deck, deck_folder, netlist = parts
    with pytest.raises(ripple.RippleError, match="does not exist"):
        ripple.run_deck(deck + ".include gone.inc\n", deck_folder, "h", str(netlist), "AVDD")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_named_by_supply():
    lines = ripple.figures(GOOD_LOG, "VSS")
    assert lines[0] == "opening_shift_mv = 0.209362  (VSS, window opened in this frame)"
    assert lines[3] == "shift_mv = 1.97216  (VSS, 20 and 70 ns)"
    assert len(lines) == 5


@pytest.mark.parametrize("log, reason", [
    (GOOD_LOG.replace("shift_mv = 1.97216  (20 and 70 ns)\n", ""), "expected one opening shift"),
    (GOOD_LOG.replace("Total analysis time (seconds) = 696.103\n", ""), "no rusage line"),
    (GOOD_LOG.replace("1.55875", "nan"), "nan"),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 2.26e-07\n", "printed an error"),
    (GOOD_LOG + "Error: measure  leave  :  failed\n", "printed an error"),
    ("", "printed no rusage"),
])
def test_bad_logs_fail(log, reason):
    with pytest.raises(ripple.RippleError, match=reason):
        ripple.figures(log, "AVDD")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ripple.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert ripple.main([]) == 2
    assert "not set" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Model beside the bench
# ----------------------------------------------------------------------------

def test_worst_shift_keeps_its_sign_in_either_order():
    lines = ripple.figures(GOOD_LOG, "VSS")
    assert ripple.worst(lines) == pytest.approx(1.97216)
    negative = ripple.figures(GOOD_LOG.replace("1.97216", "-2.5"), "VSS")
    assert ripple.worst(negative) == pytest.approx(-2.5)
    assert ripple.worst(list(reversed(negative))) == pytest.approx(-2.5)


def test_worst_ignores_the_opening_shift():
    lines = ripple.figures(GOOD_LOG.replace("0.209362", "9.0"), "VSS")
    assert ripple.worst(lines) == pytest.approx(1.97216)


def test_comparison_is_model_over_worst_magnitude():
    lines = ripple.comparison("VSS", 1.0, -2.0)
    assert lines[1].startswith("model_to_bench = 0.5  (VSS")
    assert ripple.comparison("AVDD", 3.0, 1.5)[1].startswith("model_to_bench = 2  (AVDD")


def test_comparison_with_no_shift_fails():
    with pytest.raises(ripple.RippleError, match="nothing to match"):
        ripple.comparison("VSS", 1.0, 0.0)


def test_no_judged_shift_fails():
    with pytest.raises(ripple.RippleError, match="no judged shift"):
        ripple.worst(["opening_shift_mv = 0.2  (VSS, window opened in this frame)"])
