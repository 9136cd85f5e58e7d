# ----------------------------------------------------------------------------
# test_datasheet_sim.py  printed lines and settings of the datasheet runs
# ----------------------------------------------------------------------------

import pytest

from scripts import datasheet_sim as sim
from scripts import plot_timing


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("30p", 30e-12), ("1.0", 1.0), ("15", 15.0), ("2.5meg", 2.5e6),
                                         ("-4u", -4e-6), ("1e-3", 1e-3), ("100n", 100e-9)])
def test_spice_numbers_have_their_known_values(text, value):
    assert sim.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "3x", "1..2", "nan"])
def test_garbled_numbers_are_rejected(text):
    with pytest.raises(sim.RunError):
        sim.spice_number(text)


def test_integer_and_float_settings_are_one_key():
    assert sim.key({"code": 1, "cin": 30e-12}) == sim.key({"cin": sim.spice_number("30p"), "code": 1.0})
    assert sim.key({"code": 1}) != sim.key({"code": 2})


# ----------------------------------------------------------------------------
# Printed lines
# ----------------------------------------------------------------------------

def test_figure_line_gives_settings_and_figures():
    line = "noise typical cin=10p code=15.0: noise_e=570.93, readout_e=293.54, settle_ns=195..195.63"
    settings, figures = sim.parse_line(line, "noise", "typical")
    assert settings == {"cin": pytest.approx(10e-12), "code": 15.0}
    assert figures == {"noise_e": 570.93, "readout_e": 293.54, "settle_ns": (195.0, 195.63)}


def test_line_of_an_unswept_run_has_no_settings():
    settings, figures = sim.parse_line("settle typical: settle_ns=193.5, residue_mv=0.01", "settle", "typical")
    assert settings == {}
    assert figures["settle_ns"] == 193.5


def test_truncated_line_keeps_the_figures_shown():
    _, figures = sim.parse_line("linearity typical: end0=1e-06, read0=0.75 and 12 more", "linearity", "typical")
    assert figures == {"end0": 1e-06, "read0": 0.75}


def test_void_run_fails():
    line = ("timing slow_cold code=15.0 step_at=100u: the measure area is exactly 0, as ngspice gives for "
            "a window outside the run; see run.log")
    with pytest.raises(sim.RunError):
        sim.parse_line(line, "timing", "slow_cold")


@pytest.mark.parametrize("line", ["row noise, met on the schematic: 631.9 e rms (at most 700) at typical",
                                  "Not a sign-off. Schematic of bias_generator; runs in build",
                                  "noise slow_cold: noise_e=600", "noiseless typical: noise_e=1"])
def test_other_lines_are_not_runs(line):
    assert sim.parse_line(line, "noise", "typical") is None


def test_ranged_figure_cannot_stand_for_one_value():
    with pytest.raises(sim.RunError):
        sim.figure({"settle_ns": (195.0, 195.6)}, "settle_ns", "settle")
    with pytest.raises(sim.RunError):
        sim.figure({"tau_us": 1.0}, "wait_us", "timing")


# ----------------------------------------------------------------------------
# Run decks
# ----------------------------------------------------------------------------

def test_deck_settings_are_read(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=3.3\n.param cin=60p\n.param code=15.0\n.include cells.spice\n"
                    ".param cin=30p code=1\n.param cin=60p\n")
    assert sim.header_settings(deck, ["cin", "code"]) == {"cin": pytest.approx(60e-12), "code": 15.0}


def test_deck_without_a_setting_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=3.3\n.param cin=30p code=1\n")
    with pytest.raises(sim.RunError):
        sim.header_settings(deck, ["cin"])


def test_deck_with_two_values_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param code=1\n.param code=2\n")
    with pytest.raises(sim.RunError):
        sim.header_settings(deck, ["code"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(sim.RunError):
        sim.header_settings(tmp_path / "run.sp", ["code"])


# ----------------------------------------------------------------------------
# SBEF delay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("wait_us, delay_us", [(2.0, 2.1), (2.1, 2.2), (2.001, 2.11), (18.573, 18.68), (0.0, 0.1)])
def test_sbef_delay_adds_the_reset_hold_and_rounds_up_to_the_clock(wait_us, delay_us):
    assert plot_timing.sbef_delay_us(wait_us, 100) == pytest.approx(delay_us)


def test_reset_hold_read_from_the_sequencer(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("    localparam int RESET_HOLD      = 30;\n")
    assert plot_timing.reset_hold_ns(rtl) == 300


def test_sequencer_without_reset_hold_fails(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("    localparam int SLOT_LAST = 26;\n")
    with pytest.raises(SystemExit, match="RESET_HOLD"):
        plot_timing.reset_hold_ns(rtl)
