# ----------------------------------------------------------------------------
# test_settle.py  known answers for the bus settling figure
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import figures as measure

START = 330e-9
READ  = 577e-9
TAU   = 15e-9


def exponential(final, step, tau=TAU):
    time = np.linspace(0, 600e-9, 6001)
    bus = np.where(time < START, final - step, final - step * np.exp(-(time - START) / tau))
    return time, bus


# ----------------------------------------------------------------------------
# Single waveforms
# ----------------------------------------------------------------------------

def test_exponential_step_settles_at_its_known_time():
    time, bus = exponential(2.3, 1.5)
    found = measure.settle_time(time, bus, 2.3, START, READ)
    assert found == pytest.approx(TAU * math.log(1.5 / 1e-3), rel=1e-3)


def test_doubling_the_time_constant_doubles_the_figure():
    time, bus = exponential(2.3, 1.5, 2 * TAU)
    found = measure.settle_time(time, bus, 2.3, START, READ)
    assert found == pytest.approx(2 * TAU * math.log(1.5 / 1e-3), rel=1e-3)


def test_falling_step_counts_the_same_as_rising():
    time, bus = exponential(0.8, -1.5)
    found = measure.settle_time(time, bus, 0.8, START, READ)
    assert found == pytest.approx(TAU * math.log(1.5 / 1e-3), rel=1e-3)


def test_bus_inside_the_band_throughout_settles_at_once():
    time = np.linspace(0, 600e-9, 601)
    assert measure.settle_time(time, np.full_like(time, 1.0005), 1.0, START, READ) == 0.0


def test_bus_off_at_the_read_has_not_settled():
    # Precharge reaches the band early, the connect then leaves the bus 1.5 mV away.
    time = np.linspace(0, 600e-9, 6001)
    bus = np.where(time < START, 0.8, 2.3 - 1.5 * np.exp(-(time - START) / TAU))
    bus = np.where(time > 520e-9, 2.3 - 1.5e-3, bus)
    assert measure.settle_time(time, bus, 2.3, START, READ) is None


def test_last_exit_from_above_counts():
    # Settled from below at about 200 ns, then an overshoot above the band at 540 ns.
    time, bus = exponential(2.3, 1.5)
    bus = np.where((time > 540e-9) & (time < 545e-9), 2.3 + 3e-3, bus)
    found = measure.settle_time(time, bus, 2.3, START, READ)
    assert found == pytest.approx(545e-9 - START, abs=0.2e-9)


def test_window_outside_the_waveform_fails():
    time, bus = exponential(2.3, 1.5)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.settle_time(time, bus, 2.3, START, 700e-9)


# ----------------------------------------------------------------------------
# Bench file
# ----------------------------------------------------------------------------

def write_pairs(path, slow_tau, fast_tau):
    time, up = exponential(2.3, 1.5, slow_tau)
    _, down = exponential(0.8, -1.5, fast_tau)
    rows = np.column_stack([time, up, down, np.full_like(time, 2.3), np.full_like(time, 0.8)])
    path.write_text("time v(busp1) v(busn2) v(busp2) v(busn1)\n"
                    + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


@pytest.mark.parametrize("up_tau, down_tau", [(TAU, 2 * TAU), (2 * TAU, TAU)])
def test_both_steps_are_reported_in_either_order(tmp_path, up_tau, down_tau):
    figures = measure.settle_figures(write_pairs(tmp_path / "settle.txt", up_tau, down_tau), START, READ)
    values = [value for _, value, _ in figures]
    expected = [1e9 * tau * math.log(1.5 / 1e-3) for tau in (up_tau, down_tau)]
    assert values == pytest.approx(expected, rel=1e-3)


def test_unsettled_step_prints_a_failing_figure(tmp_path):
    path = write_pairs(tmp_path / "settle.txt", TAU, TAU)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 520e-9:
            row[1] = "2.2985"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    figures = measure.settle_figures(path, START, READ)
    assert figures[0][1] == measure.NOT_SETTLED_NS
    assert "outside the band" in figures[0][2]


def test_missing_bus_column_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time v(busp1)\n0 0.8\n1e-6 2.3\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.settle_figures(path, START, READ)
