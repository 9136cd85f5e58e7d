# ----------------------------------------------------------------------------
# test_model.py  known answers for the channel model
# ----------------------------------------------------------------------------

import json
import math
import shutil

import numpy as np
import pytest

from measure import model_bench as bench
from model import equations, parameters
from model.equations import BOLTZMANN, ELECTRON, ModelError

FLAT = ([0.5, 3.0], [40.0, 40.0])            # 40 dB, A = 100, over the whole range
CELSIUS = 27.0
THERMAL = BOLTZMANN * (CELSIUS + 273.15)


# ----------------------------------------------------------------------------
# Charge gain
# ----------------------------------------------------------------------------

def test_feedback_factor():
    assert equations.feedback_factor(2e-12, 35e-12) == pytest.approx(2 / 37)


def test_charge_gain_first_order():
    # 1/Cf x (1 - 1/(A beta)) with beta = 0.1 and A = 100
    assert equations.charge_gain(1e-12, 9e-12, 100.0) == pytest.approx(0.9e12)


def test_summing_swing_is_the_step_over_the_gain():
    assert equations.summing_swing(0.8, 1.8, *FLAT) == pytest.approx(0.01)
    assert equations.summing_swing(1.8, 0.8, *FLAT) == pytest.approx(-0.01)


def test_integrator_step_at_constant_gain():
    # Q = Cf dV (1 + 1/(A beta)) exactly, so 1 pC on 1 pF with A beta = 10 gives 1 / 1.1 V
    step = equations.integrator_step(1e-12, 1e-12, 9e-12, *FLAT, 0.8)
    assert step == pytest.approx(1 / 1.1, rel=1e-9)


def test_integrator_step_follows_the_gain_at_its_level():
    # A falls from 100 to 10 above 1.3 V, so a step that ends there loses more than the flat one
    levels, gain = [0.5, 1.3, 1.31, 3.0], [40.0, 40.0, 20.0, 20.0]
    flat = equations.integrator_step(1e-12, 1e-12, 9e-12, *FLAT, 0.8)
    dipped = equations.integrator_step(1e-12, 1e-12, 9e-12, levels, gain, 0.8)
    assert dipped < flat
    assert equations.integrator_step(0.0, 1e-12, 9e-12, *FLAT, 0.8) == 0.0


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------

CONSTANT_INPUT = ([0.5, 3.0], [10e-12, 10e-12])


def test_follower_charge_at_constant_capacitance():
    assert equations.follower_charge(1.3, *CONSTANT_INPUT, 0.8) == pytest.approx(5e-12)
    assert equations.follower_charge(0.3 + 0.5, *CONSTANT_INPUT, 0.8) == 0.0


def test_shared_level_splits_by_capacitance():
    # 10 pF at 1.8 V joins 10 pF at 0.8 V: halfway
    assert equations.shared_level(1.8, 10e-12, *CONSTANT_INPUT, 0.8) == pytest.approx(1.3, abs=1e-9)
    # 30 pF against 10 pF: three quarters of the way
    assert equations.shared_level(1.8, 30e-12, *CONSTANT_INPUT, 0.8) == pytest.approx(1.55, abs=1e-9)
    # below the reset level the share moves the other way
    assert equations.shared_level(0.6, 10e-12, *CONSTANT_INPUT, 0.8) == pytest.approx(0.7, abs=1e-9)


def test_bus_share_and_level():
    assert equations.bus_share(10e-12, 0.0, 5e-12) == pytest.approx(1 / 3)
    assert equations.bus_level(1.0, 0.003, 0.0, 1 / 3) == pytest.approx(1.001)
    assert equations.bus_level(1.0, -0.003, 0.0015, 1 / 3) == pytest.approx(0.9995)


def test_memory_error():
    assert equations.memory_error(0.0015, 1 / 3) == pytest.approx(0.0005)
    assert equations.memory_error(-0.0015, 1 / 3) == pytest.approx(-0.0005)


def channel(offset=(0.0, 0.0), injection=(0.0, 0.0)):
    return {
        "reference_v": 0.8, "precharge_reference_v": 0.8,
        "feedback_f": 1e-12, "summing_f": 9e-12,
        "amplifier_level_v": FLAT[0], "amplifier_gain_db": FLAT[1],
        "follower_level_v": [0.5, 3.0], "follower_input_f": [100e-15, 100e-15],
        "follower_offset_v": [offset[0], offset[1]],
        "injection_level_v": [0.5, 3.0], "injection_step_v": [injection[0], injection[1]],
        "sample_f": 10e-12, "bus_f": 4.9e-12,
    }


def test_cds_output_chains_the_steps():
    # 1 / 1.1 V from the integrator, times 10 / 10.1 from the follower input
    expected = 1 / 1.1 * 10 / 10.1
    assert equations.cds_output(1e-12, channel()) == pytest.approx(expected, rel=1e-6)


def test_cds_output_carries_the_offset_difference_times_the_bus_share():
    # The offset rises 10 mV per volt from 0 at 1 V, and the bus share is 4.9 / 15
    slope = 0.01
    plain = equations.cds_output(1e-12, channel())
    sloped = equations.cds_output(1e-12, channel((-0.5 * slope, 2.0 * slope)))
    shared_step = 1 / 1.1 * 10 / 10.1
    assert sloped - plain == pytest.approx(slope * shared_step * 4.9 / 15, rel=1e-5)


def test_cds_output_carries_the_injection_difference():
    # The step rises 1 mV per volt from 0 at 0.5 V, so the after cap 1 / 1.1 V above the before
    # cap gets 1 / 1.1 mV more, shared with the follower input like the signal
    plain = equations.cds_output(1e-12, channel())
    injected = equations.cds_output(1e-12, channel(injection=(0.0, 0.0025)))
    assert injected - plain == pytest.approx(0.001 / 1.1 * 10 / 10.1, rel=1e-4)
    lowered = equations.cds_output(1e-12, channel(injection=(0.0, -0.0025)))
    assert lowered - plain == pytest.approx(-(injected - plain), rel=1e-4)


def test_injection_outside_its_table_fails():
    with pytest.raises(ModelError, match="outside the injection table"):
        equations.injection_step(3.2, [0.75, 2.52], [0.0, 0.002])


def test_cds_output_takes_mismatch_offsets():
    step = 0.002
    plain = equations.cds_output(1e-12, channel())
    moved = equations.cds_output(1e-12, channel(), offsets=(lambda level: 0.0, lambda level: step))
    assert moved - plain == pytest.approx(step * 4.9 / 15, rel=1e-6)


# ----------------------------------------------------------------------------
# Nonlinearity
# ----------------------------------------------------------------------------

def test_nonlinearity_of_a_bent_line():
    # Points (0, 0), (1, 1 + d), (2, 2): line 1 x + d/3, worst residual 2d/3 over a 2 V full scale
    bow = 0.03
    assert equations.nonlinearity([0, 1, 2], [0, 1 + bow, 2], 2) == pytest.approx(100 * (2 * bow / 3) / 2)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_nonlinearity_picks_the_worst_in_either_order(order):
    charges = np.array([0, 1, 2, 3], float)[order]
    outputs = charges + np.array([0.0, 0.006, -0.003, 0.0])[order]
    found = equations.nonlinearity(charges, outputs, 3)
    slope, offset = np.polyfit(charges, outputs, 1)
    worst = np.max(np.abs(outputs - slope * charges - offset))
    assert found == pytest.approx(100 * worst / (slope * 3))
    assert worst > 0.003


def test_nonlinearity_needs_three_points():
    with pytest.raises(ModelError):
        equations.nonlinearity([0, 1], [0, 1], 1)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_amplifier_density_at_its_corner():
    assert equations.amplifier_density(1e3, 4e-9, 1e3) == pytest.approx(4e-9 * math.sqrt(2))
    assert equations.amplifier_density(1e9, 4e-9, 1e3) == pytest.approx(4e-9, rel=1e-5)
    # a tenth of the corner with alpha = 1.2: 1 + 10^1.2
    assert equations.amplifier_density(1e2, 4e-9, 1e3, 1.2) == pytest.approx(4e-9 * math.sqrt(1 + 10 ** 1.2))


def test_cds_variance_of_white_noise():
    # White noise to a brick wall far above 1/T: twice the band's variance, less nothing
    frequency = np.linspace(0, 1e9, 200001)
    density = np.full_like(frequency, 1e-9)
    assert equations.cds_variance(frequency, density, 1e-6) == pytest.approx(2 * 1e-18 * 1e9, rel=1e-4)


def test_cds_variance_of_a_tone():
    # A narrow band at f = 1/(2T) is doubled in amplitude, four times in power; at f = 1/T it cancels
    for frequency, factor in ((0.5e6, 4.0), (1e6, 0.0)):
        band = np.linspace(frequency - 1.0, frequency + 1.0, 3)
        assert equations.cds_variance(band, np.ones(3), 1e-6) == pytest.approx(2.0 * factor, abs=1e-6)


def test_output_resistance_and_transfer():
    assert equations.output_resistance(0.1, 1e-3) == pytest.approx(1e4)
    tau = (1e4 + 1e4) * 10e-12
    assert equations.tracking_transfer(1 / (2 * math.pi * tau), 1e4, 1e4, 10e-12) == pytest.approx(1 / math.sqrt(2))


def test_thermal_terms():
    assert equations.resistor_density(1e3, CELSIUS) == pytest.approx(math.sqrt(4 * THERMAL * 1e3))
    assert equations.readout_variance(15e-12, CELSIUS) == pytest.approx(2 * THERMAL / 15e-12)
    assert equations.line_density(1e3, 30e-12, 1e-12, CELSIUS) == pytest.approx(30 * math.sqrt(4 * THERMAL * 1e3))


def noise_condition(**changes):
    condition = {
        "feedback_f": 1e-12, "summing_f": 9e-12, "gain": 1e9, "transconductance_s": 1e-3,
        "white_v_per_rthz": 1e-8, "corner_hz": 0.0, "slope": 1.0, "filter_ohm": 1e4,
        "line_ohm": 0.0, "line_f": 30e-12, "sample_f": 10e-12,
        "bus_f": 5e-12, "interval_s": 20e-6, "temperature_c": CELSIUS,
    }
    return condition | changes


def electrons(volts_squared, feedback=1e-12):
    return math.sqrt(volts_squared) * feedback / ELECTRON


def test_white_noise_after_one_pole_and_cds():
    # beta = 0.1, Ro = R = 10 kOhm, tau = 0.2 us: each sample holds en^2 / beta^2 / (4 tau), and the
    # CDS difference of two uncorrelated samples twice that.
    tau = 2e4 * 10e-12
    expected = 2 * (1e-8 / 0.1) ** 2 / (4 * tau)
    assert equations.noise_electrons(noise_condition())["white"] == pytest.approx(electrons(expected), rel=0.01)


def test_resistor_noise_is_its_share_of_ktc():
    # R equal to Ro: each sample holds kT/Cs x R / (R + Ro)
    expected = 2 * THERMAL / 10e-12 * 0.5
    assert equations.noise_electrons(noise_condition())["resistor"] == pytest.approx(electrons(expected), rel=0.01)


def test_line_noise_is_its_charge_through_the_line():
    # 1 kOhm behind 30 pF on Cf = 1 pF gives 30 x sqrt(4kTR) at the output, through the same pole
    tau = 2e4 * 10e-12
    expected = 2 * 900 * 4 * THERMAL * 1e3 / (4 * tau)
    assert equations.noise_electrons(noise_condition(line_ohm=1e3))["line"] == pytest.approx(electrons(expected), rel=0.01)


def test_readout_noise_and_total():
    parts = equations.noise_electrons(noise_condition())
    assert parts["readout"] == pytest.approx(electrons(2 * THERMAL / 15e-12), rel=1e-6)
    assert parts["flicker"] == 0.0
    assert parts["line"] == 0.0
    assert parts["total"] == pytest.approx(math.sqrt(sum(parts[name] ** 2 for name in ("white", "resistor", "readout"))))


def test_flicker_noise_scales_with_the_root_of_its_corner():
    one = equations.noise_electrons(noise_condition(corner_hz=1e4))["flicker"]
    four = equations.noise_electrons(noise_condition(corner_hz=4e4))["flicker"]
    assert one > 0
    assert four == pytest.approx(2 * one, rel=1e-9)
    # with alpha = 2, four times the corner is four times the density
    one = equations.noise_electrons(noise_condition(corner_hz=1e4, slope=2.0))["flicker"]
    four = equations.noise_electrons(noise_condition(corner_hz=4e4, slope=2.0))["flicker"]
    assert four == pytest.approx(4 * one, rel=1e-9)


# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------

def test_ripple_shift_of_the_fundamental():
    assert equations.ripple_shift(0.01, [1], [0.1]) == pytest.approx(2 * 4 * 0.01 / math.pi * 0.1)
    assert equations.ripple_shift(0.01, [1, 3], [0.1, 0.3]) == pytest.approx(4 * 4 * 0.01 / math.pi * 0.1)


def test_ripple_shift_refuses_an_even_harmonic():
    with pytest.raises(ModelError, match="harmonic 2"):
        equations.ripple_shift(0.01, [1, 2], [0.1, 0.1])


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def good_parameters():
    levels = [0.75, 1.5, 2.52]
    return {
        "corner": "typical", "made_by": "test", "temperature_c": 27.0, "supply_v": 3.3,
        "reference_v": 0.8, "precharge_reference_v": 0.8,
        "feedback_1_f": 1.33e-13, "feedback_15_f": 2e-12,
        "amplifier_level_v": levels, "amplifier_gain_db": [91.0, 99.0, 96.0],
        "amplifier_input_f": 1.2e-12, "amplifier_gm_s": 2.8e-3,
        "noise_white_v_per_rthz": 3.7e-9, "noise_corner_hz": 7e4, "noise_flicker_slope": 1.1,
        "follower_level_v": levels, "follower_input_f": [12e-15, 14e-15, 20e-15],
        "follower_offset_v": [-5e-5, -3e-5, 1e-5],
        "sample_f": 10.3e-12, "bus_core_f": 7e-14, "filter_0_ohm": 25e3, "filter_3_ohm": 2e5,
        "injection_level_v": levels, "injection_step_v": [0.0, 1e-3, 2e-3],
        "residue_target_v": [0.8, 2.3], "residue_difference_v": [0.0, 2e-6],
        "ripple_frequency_hz": [1e7, 3e7], "ripple_avdd": [0.03, 0.02], "ripple_vss": [0.07, 0.03],
    }


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    parameters.save(good_parameters(), path)
    assert parameters.load(path) == good_parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "typical", "feedback_1_f": 1.3')
    with pytest.raises(ModelError, match="not a parameter file"):
        parameters.load(path)


@pytest.mark.parametrize("change, message", [
    ({"feedback_15_f": None}, "feedback_15_f is missing"),
    ({"sample_f": "10p"}, "sample_f is missing or not a number"),
    ({"sample_f": -1e-11}, "outside"),
    ({"amplifier_gain_db": [91.0, float("nan"), 96.0]}, "not a finite number"),
    ({"follower_input_f": [12e-15, 14e-15]}, "2 values against 3"),
    ({"follower_level_v": [0.75, 2.52, 1.5]}, "does not rise"),
    ({"feedback_1_f": 3e-12}, "not smaller"),
    ({"corner": ""}, "no corner"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    values = good_parameters() | change
    values = {name: value for name, value in values.items() if value is not None}
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ModelError, match=message):
        parameters.load(path)


def test_model_figures_from_a_parameter_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    parameters.save(good_parameters(), path)
    figures = {name: value for name, value, _ in bench.model_figures(parameters.load(path))}
    # 1 pC on 2 pF less the follower's share of about 13 fF against 10.3 pF
    assert figures["model_cds_out_v"] == pytest.approx(0.5 * 10.3 / 10.313, rel=2e-3)
    assert 0 < figures["model_nonlinearity_pct"] < 0.05


# ----------------------------------------------------------------------------
# Bench plumbing
# ----------------------------------------------------------------------------

def test_noise_fit_recovers_a_known_spectrum(tmp_path):
    frequency = np.logspace(0, 7, 141)
    density = 3e-9 * np.sqrt(1 + (5e4 / frequency) ** 1.2)
    path = tmp_path / "amplifier_noise.txt"
    path.write_text("frequency inoise_spectrum\n" + "\n".join(f"{f:.9g} {d:.9g}" for f, d in zip(frequency, density)) + "\n")
    white, corner, slope = bench.fit_noise(path)
    assert white == pytest.approx(3e-9, rel=1e-3)
    assert corner == pytest.approx(5e4, rel=1e-3)
    assert slope == pytest.approx(1.2, rel=1e-3)


def test_noise_fit_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        bench.fit_noise(tmp_path / "absent.txt")


def test_printed_values_are_read_strictly():
    text = "block sample_f 1.3 = 1.0342e-11\nframe cds_out_v 1 = 0.4987\nnoise line\n"
    assert bench.printed_values(text, "block", "run") == {"sample_f": {"1.3": 1.0342e-11}}
    with pytest.raises(ModelError, match="not a number"):
        bench.printed_values("block sample_f 1.3 = failed\n", "block", "run")
    with pytest.raises(ModelError, match="twice"):
        bench.printed_values("block sample_f 1.3 = 1\nblock sample_f 1.3 = 2\n", "block", "run")
    with pytest.raises(ModelError, match="no sample_f at 1.3"):
        bench.table({}, "sample_f", ["1.3"], "run")


def test_agreement_sign_and_scale():
    assert bench.agreement(0.505, 0.5) == pytest.approx(1.0)
    assert bench.agreement(0.495, 0.5) == pytest.approx(-1.0)
    with pytest.raises(ModelError):
        bench.agreement(0.5, 0.0)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to show that a failed run fails"
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 {undefined_resistance}\n.control\nop\nrusage time\n.endc\n.end\n"
    with pytest.raises(ModelError, match="ngspice run broken failed"):
        bench.ngspice("broken", deck, tmp_path)


def test_departure_sign_and_scale():
    # 0.49 V for 1 pC on 2 pF is 2 % under Q / Cf
    assert bench.departure(0.49, 1e-12, 2e-12) == pytest.approx(-2.0)
    assert bench.departure(0.51, 1e-12, 2e-12) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        bench.departure(0.5, 1e-12, 0.0)


def test_linearity_figure_from_a_post(tmp_path):
    path = tmp_path / "linearity.log"
    path.write_text("gain_v_per_pc = 0.4986\nnonlinearity_pct = 0.0239\n")
    assert bench.linearity_figure(path) == pytest.approx(0.0239)


@pytest.mark.parametrize("text, message", [
    ("gain_v_per_pc = 0.4986\n", "found 0"),
    ("nonlinearity_pct = 0.02\nnonlinearity_pct = 0.03\n", "found 2"),
    ("nonlinearity_pct = high\n", "not a number"),
    ("nonlinearity_pct = -0.1\n", "no nonlinearity"),
])
def test_bad_linearity_figure_fails(tmp_path, text, message):
    path = tmp_path / "linearity.log"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        bench.linearity_figure(path)


def test_missing_linearity_output_fails(tmp_path):
    with pytest.raises(ModelError, match="no linearity bench output"):
        bench.linearity_figure(tmp_path / "absent.log")


def test_bench_deck_places_header_after_parameters_and_options_after_header(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "core.spice").write_text(".subckt core a b\nr1 a b 1\n.ends core\n")
    (tmp_path / "bench" / "noise.sp").write_text(
        "* noise deck\n.include ../core.spice\n.option rshunt=1e11\n.param code=1\n.control\nop\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nc1 a b 1f\n.ends core\n")
    lines = bench.bench_deck(tmp_path / "bench" / "noise.sp", "/h/header.spice", netlist).splitlines()
    assert lines[:2] == ["* noise deck", f".include {netlist}"]
    header = lines.index(".include /h/header.spice")
    assert lines.index(".param code=1") < header < lines.index(".control")
    assert lines[header + 1] == ".option rshunt=1e11"
    assert f".include {(tmp_path / 'core.spice').resolve()}" not in lines


def test_bench_deck_without_control_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\nr1 a 0 1\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    with pytest.raises(ModelError, match="no .control"):
        bench.bench_deck(tmp_path / "deck.sp", "h", netlist)
