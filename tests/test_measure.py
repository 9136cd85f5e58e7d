# ----------------------------------------------------------------------------
# test_measure.py  known answers for the bench figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import figures as measure


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("charge set cds\n0 0 0.1\n1e-12 1 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("charge set cds\n0 0 0.1\n1e-12 1\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "data.txt", ["charge", "set"], [[0, 0], [1, 1]])
    with pytest.raises(measure.MeasureError, match="no column cds"):
        measure.linearity_figures(path)


def test_command_line_exits_non_zero_on_bad_input(tmp_path, capsys):
    assert measure.main(["linearity", str(tmp_path / "absent.txt")]) == 2
    assert "no such file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

# The bench's frame order: sets alternate, the charges are shuffled and each set has a zero frame.
FRAME_CHARGE = np.array([1.5, 0.5, 3.0, 0.0, 0.0, 0.0, 0.0, 2.5, 2.0, 1.0]) * 1e-12
FRAME_SET    = np.arange(10) % 2


def linearity_file(tmp_path, output, charge=FRAME_CHARGE, sample_set=FRAME_SET):
    rows = [[q, k, v] for q, k, v in zip(charge, sample_set, output)]
    return write(tmp_path / "linearity.txt", ["charge", "set", "cds"], rows)


def bow(charge, size):
    return size * 4 * (charge / 3e-12) * (1 - charge / 3e-12)


def test_straight_line_has_no_nonlinearity(tmp_path):
    output = 0.5e12 * FRAME_CHARGE + 0.002
    found = measure.linearity_figures(linearity_file(tmp_path, output))
    assert found["nonlinearity_pct"] < 1e-9
    assert found["gain_v_per_pc"] == pytest.approx(0.5)


def test_known_bow_is_found_at_its_size():
    # A parabola through the ends deviates from its best line by a known share of full scale.
    charge = np.linspace(0, 3e-12, 301)
    output = 0.5e12 * charge + bow(charge, 0.003)
    sample_set = np.zeros_like(charge)
    sample_set[1::2] = 1
    charge = np.append(charge, 0.0)
    output = np.append(output, 0.0)
    sample_set = np.append(sample_set, 1)
    deviation, slope, _ = measure.nonlinearity(charge, output, sample_set, 3e-12)
    # the least-squares line of x(1-x) on [0, 1] is 1/6, which leaves -1/6 at the ends, times 0.012 V
    assert np.max(np.abs(deviation)) == pytest.approx(100 * 0.012 / 6 / (3e-12 * slope), rel=0.02)


def bowed_sets(size, pedestal):
    # A carries 0, 1, 2 and 3 pC and B 0, 0.5, 1.5 and 2.5 pC, interleaved.
    charge = np.array([0.0, 0.0, 1.0, 0.5, 2.0, 1.5, 3.0, 2.5]) * 1e-12
    sample_set = np.arange(8) % 2
    output = 0.5e12 * charge + bow(charge, size) + pedestal * sample_set
    return charge, output, sample_set


def test_bow_between_interleaved_sets_is_not_absorbed_in_either_order():
    # Over x = 0, 0, 1/6, 1/3, 1/2, 2/3, 5/6, 1 the best line of 4 x (1 - x) is 10/41 x + 140/369,
    # which misses x = 1 by 230/369. With 2 mV of bow the fitted full scale is 1.5 + 0.002 * 10/41 V.
    expected = 100 * 0.002 * 230 / 369 / (1.5 + 0.002 * 10 / 41)
    charge, output, sample_set = bowed_sets(0.002, 0.004)
    for order in (slice(None), slice(None, None, -1)):
        for labels in (sample_set, 1 - sample_set):
            deviation, _, pedestal = measure.nonlinearity(charge[order], output[order], labels[order], 3e-12)
            assert np.max(np.abs(deviation)) == pytest.approx(expected, rel=0.01)
            assert abs(max(pedestal.values(), key=abs)) == pytest.approx(0.004, rel=1e-6)


def test_pedestal_between_sets_is_not_nonlinearity(tmp_path):
    output = 0.5e12 * FRAME_CHARGE + 0.004 * FRAME_SET
    found = measure.linearity_figures(linearity_file(tmp_path, output))
    assert found["nonlinearity_pct"] < 1e-9
    assert found["set_pedestal_mv"] == pytest.approx(4.0)


def test_set_without_zero_frame_fails():
    charge = FRAME_CHARGE.copy()
    charge[4] = 0.25e-12
    charge[6] = 0.75e-12
    with pytest.raises(measure.MeasureError, match="no zero-charge frame"):
        measure.nonlinearity(charge, 0.5e12 * charge, FRAME_SET, 3e-12)


def test_single_set_fails():
    with pytest.raises(measure.MeasureError, match="both sample sets"):
        measure.nonlinearity(FRAME_CHARGE, 0.5e12 * FRAME_CHARGE, np.zeros(FRAME_CHARGE.size), 3e-12)


def test_single_bad_point_is_caught_in_either_set():
    for bad in (2, 5):
        output = 0.5e12 * FRAME_CHARGE
        output[bad] += 0.006
        deviation, _, _ = measure.nonlinearity(FRAME_CHARGE, output, FRAME_SET, 3e-12)
        assert np.argmax(np.abs(deviation)) == bad
        assert 0.1 < np.max(np.abs(deviation)) < 0.4


def test_top_deviation_only_counts_the_top_of_the_range(tmp_path):
    output = 0.5e12 * FRAME_CHARGE
    output[1] += 0.006
    found = measure.linearity_figures(linearity_file(tmp_path, output))
    assert found["top_deviation_pct"] < found["nonlinearity_pct"]


def test_range_without_top_points_fails(tmp_path):
    output = 0.2e12 * FRAME_CHARGE
    with pytest.raises(measure.MeasureError, match="no point reaches"):
        measure.linearity_figures(linearity_file(tmp_path, output))


def test_garbled_linearity_file_fails(tmp_path, capsys):
    path = tmp_path / "linearity.txt"
    path.write_text("charge set cds\n0 0 0.001\n0 1 nan\n")
    assert measure.main(["linearity", str(path)]) == 2
    assert "not finite" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def cds_weight(frequency, interval):
    return 4 * np.sin(np.pi * frequency * interval) ** 2


def test_cds_weight_of_white_noise_is_twice_its_variance():
    frequency = np.linspace(0, 2e6, 400001)
    interval = 20e-6
    weight = cds_weight(frequency, interval)
    # averaged over many periods, 4 sin^2 is 2
    assert np.trapezoid(weight, frequency) / frequency[-1] == pytest.approx(2, rel=1e-3)


def noise_file(tmp_path, density, cf=133e-15, top=1e9):
    frequency = np.logspace(0, np.log10(top), 2001)
    gain = 1 / (2 * np.pi * frequency * cf)
    rows = [[f, density, density / g] for f, g in zip(frequency, gain)]
    return write(tmp_path / "n.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"], rows)


def test_exact_weight_matches_a_fine_linear_sum():
    frequency = np.logspace(2, 7, 251)
    density = 1e-9 * np.sqrt(1 + 1e4 / frequency)
    fine = np.linspace(frequency[0], frequency[-1], 2_000_001)
    reference = np.trapezoid(np.interp(fine, frequency, density ** 2) * cds_weight(fine, 20e-6), fine)
    assert measure.cds_variance(frequency, density, 20e-6) == pytest.approx(reference, rel=0.01)


def test_white_output_noise_gives_known_electrons(tmp_path):
    density, cf, interval = 1e-9, 133e-15, 20e-6
    path = noise_file(tmp_path, density, cf, top=1e7)
    found = measure.noise_figures(path, interval, 1e3, 15e-12, 27.0)
    expected = math.sqrt(2 * density ** 2 * 1e7) * cf / measure.ELECTRON
    assert found["acquisition_e"] == pytest.approx(expected, rel=0.02)
    assert found["charge_gain_v_per_pc"] == pytest.approx(1e-12 / cf, rel=1e-3)


def test_noise_scales_with_feedback_capacitance(tmp_path):
    small = measure.noise_figures(noise_file(tmp_path, 1e-9, 133e-15, 1e7), 20e-6, 1e3, 15e-12, 27.0)
    large = measure.noise_figures(noise_file(tmp_path, 1e-9, 266e-15, 1e7), 20e-6, 1e3, 15e-12, 27.0)
    assert large["acquisition_e"] == pytest.approx(2 * small["acquisition_e"], rel=1e-3)


def test_readout_term_is_ktc_of_both_lines(tmp_path):
    found = measure.noise_figures(noise_file(tmp_path, 1e-12, 133e-15, 1e7), 20e-6, 1e3, 15e-12, 27.0)
    volts = math.sqrt(2 * measure.BOLTZMANN * 300.15 / 15e-12)
    assert found["readout_e"] == pytest.approx(volts * 133e-15 / measure.ELECTRON, rel=1e-3)


def test_choke_share_is_the_added_variance_in_either_order(tmp_path):
    frequency = np.logspace(0, 7, 2001)
    flat = 1e-9 * np.ones_like(frequency)
    raised = flat * np.sqrt(np.where(frequency < 1e3, 3.0, 1.0))
    plain = write(tmp_path / "plain.txt", ["frequency", "onoise_spectrum"], np.column_stack([frequency, flat]))
    bumped = write(tmp_path / "bumped.txt", ["frequency", "onoise_spectrum"], np.column_stack([frequency, raised]))
    # Doubling the density squared below 1 kHz adds the CDS weight's share of that band.
    added = 2 * measure.cds_variance(frequency[frequency <= 1e3], flat[frequency <= 1e3], 20e-6)
    total = measure.cds_variance(frequency, raised, 20e-6)
    assert measure.choke_share(bumped, plain, 20e-6) == pytest.approx(100 * added / total, rel=0.02)
    assert measure.choke_share(plain, bumped, 20e-6) == pytest.approx(100 * added / measure.cds_variance(frequency, flat, 20e-6), rel=0.02)
    assert measure.choke_share(plain, plain, 20e-6) == 0


def test_choke_share_needs_its_reference(tmp_path):
    path = noise_file(tmp_path, 1e-9)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.choke_share(path, tmp_path / "absent.txt", 20e-6)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="100 / CDS"):
        measure.noise_figures(noise_file(tmp_path, 1e-9, 133e-15, 1e6), 20e-6, 1e3, 15e-12, 27.0)


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

def two_pole_loop(gain, first, second):
    frequency = np.logspace(0, 10, 2001)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    return frequency, loop


def test_phase_margin_of_a_two_pole_loop():
    # crossing at the second pole gives about 45 degrees (exactly 45 plus the first pole's remainder)
    frequency, loop = two_pole_loop(1e5, 10.0, 1e6)
    margin, crossing = measure.phase_margin(frequency, loop.real, loop.imag)
    exact = 180 - np.degrees(np.arctan(crossing / 10.0) + np.arctan(crossing / 1e6))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 40 < margin < 60


def test_wider_second_pole_gives_more_margin():
    frequency, tight = two_pole_loop(1e5, 10.0, 1e6)
    _, wide = two_pole_loop(1e5, 10.0, 1e7)
    assert measure.phase_margin(frequency, wide.real, wide.imag)[0] > measure.phase_margin(frequency, tight.real, tight.imag)[0] + 20


def test_every_crossing_counts():
    # gain dips below 1 at a notch and comes back, then crosses again with little margin
    frequency, loop = two_pole_loop(1e5, 10.0, 1e6)
    notch = np.where((frequency > 1e2) & (frequency < 3e2), 1e-3, 1.0)
    margin, crossing = measure.phase_margin(frequency, loop.real * notch, loop.imag * notch)
    clean, _ = measure.phase_margin(frequency, loop.real, loop.imag)
    assert margin <= clean + 1e-9
    assert crossing < 1e3 or margin == pytest.approx(clean)


def test_loop_from_closed_inverts_unity_feedback():
    frequency, loop = two_pole_loop(1e4, 100.0, 1e7)
    closed = loop / (1 + loop)
    real, imaginary = measure.loop_from_closed(closed.real, closed.imag)
    assert np.allclose(real + 1j * imaginary, loop)


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(frequency, np.full(50, 10.0), np.zeros(50))


def test_stability_needs_both_amplifiers(tmp_path):
    frequency, loop = two_pole_loop(1e5, 10.0, 1e7)
    write(tmp_path / "loop_integrator_code1.txt", ["frequency", "re", "im"], zip(frequency, loop.real, loop.imag))
    with pytest.raises(measure.MeasureError, match="both needed"):
        measure.stability_figures(tmp_path)


def test_stability_reports_every_case_in_either_order(tmp_path):
    frequency, good = two_pole_loop(1e5, 10.0, 1e8)
    _, poor = two_pole_loop(1e5, 10.0, 1e6)
    closed = good / (1 + good)
    write(tmp_path / "loop_integrator_a.txt", ["frequency", "re", "im"], zip(frequency, poor.real, poor.imag))
    write(tmp_path / "loop_integrator_b.txt", ["frequency", "re", "im"], zip(frequency, good.real, good.imag))
    write(tmp_path / "loop_follower_bus.txt", ["frequency", "re", "im"], zip(frequency, closed.real, closed.imag))
    margins = [value for name, value, case in measure.stability_figures(tmp_path) if name == "integrator_pm_deg"]
    assert len(margins) == 2 and min(margins) < 60 < max(margins)
    (tmp_path / "loop_integrator_a.txt").rename(tmp_path / "loop_integrator_c.txt")
    again = [value for name, value, case in measure.stability_figures(tmp_path) if name == "integrator_pm_deg"]
    assert sorted(again) == pytest.approx(sorted(margins))


def test_resistor_noise_sums_the_filter_bodies(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text("onoise_total = 1e-4\n"
                    "onoise_total_n.xfilter.xr1.nr1_body thermal noise = 3e-6\n"
                    "onoise_total_n.xfilter.xr2.nr1_body thermal noise = 4e-6\n"
                    "onoise_total_n.xbias.xr1.nr1_body thermal noise = 9e-6\n")
    total, count = measure.resistor_noise(path, "xfilter")
    assert count == 2 and total == pytest.approx(5e-6)


def test_silent_or_absent_resistors_fail(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text("onoise_total_n.xfilter.xr1.nr1_body thermal noise = 0\n")
    with pytest.raises(measure.MeasureError, match="no noise"):
        measure.resistor_noise(path, "xfilter")
    path.write_text("onoise_total = 1e-4\n")
    with pytest.raises(measure.MeasureError, match="no resistor"):
        measure.resistor_noise(path, "xfilter")
