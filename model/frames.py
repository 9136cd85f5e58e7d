# ----------------------------------------------------------------------------
# frames.py  channels and frame noise drawn from the model
# ----------------------------------------------------------------------------

import math

import numpy as np

from model import parameters as parameter_file
from model.equations import ModelError

# Parameters that a mismatch sample leaves alone: conditions and table axes
FIXED = ("temperature_c", "supply_v", "reference_v", "precharge_reference_v",
         "amplifier_level_v", "follower_level_v", "injection_level_v", "residue_target_v",
         "ripple_frequency_hz")


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def varying(parameters):
    """Names of the parameters that mismatch moves, in a fixed order."""
    names = list(parameter_file.SCALARS) + list(parameter_file.TABLES)
    return [name for name in names if name not in FIXED and name in parameters]


def stack(samples):
    """Samples as rows of one matrix over the varying parameters, and the layout of a row."""
    if len(samples) < 2:
        raise ModelError("a spread needs two mismatch samples or more")
    names = varying(samples[0])
    layout, rows = [], []
    for sample in samples:
        for name in FIXED:
            if sample.get(name) != samples[0].get(name):
                raise ModelError(f"the samples differ in {name}, which mismatch does not move")
        row = []
        for name in names:
            value = np.atleast_1d(np.asarray(sample[name], float))
            row.append(value)
            if len(rows) == 0:
                layout.append((name, value.size, isinstance(sample[name], list)))
        rows.append(np.concatenate(row))
    sizes = {row.size for row in rows}
    if len(sizes) != 1:
        raise ModelError("the samples' tables differ in length")
    return np.array(rows), layout


def unstack(vector, layout, template):
    """A parameter dict from one row, with the fixed parameters of template."""
    parameters = dict(template)
    start = 0
    for name, size, is_table in layout:
        values = vector[start:start + size]
        parameters[name] = [float(value) for value in values] if is_table else float(values[0])
        start += size
    return parameters


def draw(samples, generator):
    """One channel from the samples' spread: their mean plus a Gaussian draw with their covariance,

        p = mean + sum over i of z_i (p_i - mean) / sqrt(N - 1),   z_i ~ N(0, 1)

    so that the levels of one table keep their correlation."""
    rows, layout = stack(samples)
    mean = rows.mean(axis=0)
    weights = generator.standard_normal(len(samples)) / math.sqrt(len(samples) - 1)
    channel = unstack(mean + weights @ (rows - mean), layout, samples[0])
    return parameter_file.check(channel, "drawn channel")


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def shaped_noise(generator, density, step, count):
    """A Gaussian series of count points, step apart, whose one-sided density is density(f) in
    V/rtHz: white Gaussian lines scaled in frequency,

        X(f_k) = sqrt(S(f_k) n / (2 dt)) x (a + jb) / sqrt(2),   a, b ~ N(0, 1)

    with no DC line, taken back to time by the inverse real FFT."""
    frequency = np.fft.rfftfreq(count, step)
    lines = (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size)) / math.sqrt(2)
    scale = np.zeros(frequency.size)
    scale[1:] = np.asarray(density(frequency[1:]), float) * math.sqrt(count / (2 * step))
    return np.fft.irfft(scale * lines, count)


def cds_reads(series, step, interval, period):
    """Differences of a series taken interval apart, once each period from the start."""
    lag, stride = round(interval / step), round(period / step)
    if lag < 1 or stride < lag:
        raise ModelError("the CDS interval must span a step and fit in the frame period")
    starts = np.arange(0, series.size - lag, stride)
    return series[starts + lag] - series[starts]
