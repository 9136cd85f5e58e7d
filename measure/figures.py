# ----------------------------------------------------------------------------
# figures.py  figures from bench data files
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON  = 1.602176634e-19


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of a whitespace table whose first line names them (ngspice wrdata with wr_vecnames)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for index, name in enumerate(names):
        if name not in table:
            table[name] = data[:, index]
    return table


def column(table, name, path="data"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name} (has {' '.join(table)})")
    return table[name]


# ----------------------------------------------------------------------------
# Bus settling
# ----------------------------------------------------------------------------

NOT_SETTLED_NS = 1e6


def settle_time(time, bus, final, start, read, band=1e-3):
    """Time from start after which the bus stays within band of final up to the read.

    The band is left and entered on either side, so the last crossing of |error| = band counts. A
    bus outside the band at the read has not settled, whatever it did before."""
    time, bus = np.asarray(time, float), np.asarray(bus, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("settling needs a rising time axis")
    if not time[0] <= start < read <= time[-1]:
        raise MeasureError(f"window {start:g} to {read:g} s is not inside the waveform")
    inside = (time > start) & (time < read)
    window_time = np.concatenate(([start], time[inside], [read]))
    window_bus = np.interp(window_time, time, bus)
    error = np.abs(window_bus - final) - band
    if error[-1] > 0:
        return None
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return window_time[last] + fraction * (window_time[last + 1] - window_time[last]) - start


def settle_figures(path, start, read, band=1e-3):
    """settle_ns for the rising step on BUSP and the falling step on BUSN of the memory pairs.

    Each step's final value is the read of the same cap level in the pair whose bus already
    started at that level."""
    table = read_table(path)
    time = column(table, "time", path)
    cases = [("v(busp1)", "v(busp2)", "1.5 V up, BUSP"), ("v(busn2)", "v(busn1)", "1.5 V down, BUSN")]
    figures = []
    for stepped, settled, case in cases:
        final = float(np.interp(read, time, column(table, settled, path)))
        found = settle_time(time, column(table, stepped, path), final, start, read, band)
        if found is None:
            figures.append(("settle_ns", NOT_SETTLED_NS, f"{case}, outside the band at the read"))
        else:
            figures.append(("settle_ns", found * 1e9, case))
    return figures


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def set_pedestals(charge, output, sample_set):
    """Mean zero-charge output of each set less that of the first set."""
    sets = sorted(set(sample_set.tolist()))
    if len(sets) < 2:
        raise MeasureError("points of both sample sets are needed")
    zero = np.abs(charge) <= 1e-18
    level = {}
    for name in sets:
        mask = zero & (sample_set == name)
        if not mask.any():
            raise MeasureError(f"set {name:g} has no zero-charge frame to measure its pedestal")
        level[name] = float(np.mean(output[mask]))
    return {name: level[name] - level[sets[0]] for name in sets}


def nonlinearity(charge, output, sample_set, full_scale_charge):
    """Worst deviation from one straight line through every point, in % of the full-scale output.

    Each set's pedestal, taken from its own zero-charge frames, comes off first. A free offset for
    each set would absorb part of a bow, since the sets hold different charges."""
    charge, output, sample_set = (np.asarray(value, dtype=float) for value in (charge, output, sample_set))
    if not len(charge) == len(output) == len(sample_set):
        raise MeasureError("charge, output and set differ in length")
    pedestal = set_pedestals(charge, output, sample_set)
    if len(set(charge.tolist())) < 3:
        raise MeasureError("too few distinct charges for a straight-line fit")
    corrected = output - np.array([pedestal[name] for name in sample_set.tolist()])
    slope, offset = np.polyfit(charge, corrected, 1)
    if slope == 0:
        raise MeasureError("the fitted gain is zero")
    residual = corrected - (slope * charge + offset)
    full_scale = abs(slope) * full_scale_charge
    return 100 * residual / full_scale, slope, pedestal


def linearity_figures(path, full_scale_charge=3e-12, reference=0.8, top=(1.9, 2.5)):
    table = read_table(path)
    charge = column(table, "charge", path)
    output = column(table, "cds", path)
    sample_set = column(table, "set", path)
    deviation, slope, pedestal = nonlinearity(charge, output, sample_set, full_scale_charge)
    level = reference + output
    upper = (level >= top[0]) & (level <= top[1])
    if not upper.any():
        raise MeasureError(f"{path}: no point reaches {top[0]:g} to {top[1]:g} V")
    return {
        "nonlinearity_pct": float(np.max(np.abs(deviation))),
        "top_deviation_pct": float(np.max(np.abs(deviation[upper]))),
        "gain_v_per_pc": float(slope * 1e-12),
        "set_pedestal_mv": float(1000 * max(pedestal.values(), key=abs)),
    }


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def cds_variance(frequency, density, interval):
    """Output variance of the CDS difference, from a one-sided density in V/rtHz.

    The weight swings once every 1 / interval in frequency, faster than a log sweep samples it at
    the top, so it is integrated exactly over each bin while the density is taken as linear there."""
    power = density ** 2
    phase = 2 * np.pi * frequency * interval
    weight = 2 * np.diff(frequency) - np.diff(np.sin(phase)) / (np.pi * interval)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * weight))


# Gain reference of the noise figure and the readout term's capacitance (2kT / C)
NOISE_REFERENCE_HZ = 1e3
READOUT_F          = 15e-12


def noise_figures(path, interval, reference_frequency, readout_capacitance, temperature):
    """Input noise in electrons from the output spectrum of the tracked sample node.

    The charge gain is taken from the transfer (onoise over inoise, with a current source at the
    input) at a frequency where the integrator and filter are flat in charge."""
    table = read_table(path)
    frequency = column(table, "frequency", path)
    output = column(table, "onoise_spectrum", path)
    source = column(table, "inoise_spectrum", path)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not rising")
    if not frequency[0] < reference_frequency < frequency[-1]:
        raise MeasureError(f"{path}: the reference frequency {reference_frequency:g} Hz is outside the sweep")
    if np.any(source <= 0):
        raise MeasureError(f"{path}: an input-referred density is not positive")
    if frequency[-1] * interval < 100:
        raise MeasureError(f"{path}: the sweep stops below 100 / CDS interval")
    transfer = np.interp(np.log(reference_frequency), np.log(frequency), output / source)
    charge_gain = transfer * 2 * np.pi * reference_frequency
    variance = cds_variance(frequency, output, interval)
    readout = 2 * BOLTZMANN * (temperature + 273.15) / readout_capacitance
    electrons = lambda volts_squared: math.sqrt(volts_squared) / charge_gain / ELECTRON
    return {
        "noise_e": electrons(variance + readout),
        "acquisition_e": electrons(variance),
        "readout_e": electrons(readout),
        "charge_gain_v_per_pc": charge_gain * 1e-12,
    }


def choke_share(path, reference_path, interval):
    """Share in % of the CDS variance that a DC choke adds, against the same path with a far larger one."""
    variances = []
    for name in (path, reference_path):
        table = read_table(name)
        frequency = column(table, "frequency", name)
        if np.any(np.diff(frequency) <= 0):
            raise MeasureError(f"{name}: frequency is not rising")
        variances.append(cds_variance(frequency, column(table, "onoise_spectrum", name), interval))
    with_choke, reference = variances
    if with_choke <= 0 or reference <= 0:
        raise MeasureError(f"{path}: the CDS variance is not positive")
    return 100 * abs(with_choke - reference) / with_choke


def resistor_noise(path, instance):
    """Total output noise of the rppd bodies under one instance, from ngspice's noise summary."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    pattern = re.compile(rf"^onoise_total_n\.(\S*{re.escape(instance)}\.\S*)_body thermal noise\s*=\s*(\S+)\s*$")
    found = []
    for line in path.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                found.append(float(match[2]))
            except ValueError:
                raise MeasureError(f"{path}: not a number in '{line.strip()}'") from None
    if not found:
        raise MeasureError(f"{path}: no resistor body noise under {instance}")
    total = math.sqrt(sum(value ** 2 for value in found))
    if total <= 0:
        raise MeasureError(f"{path}: the resistors under {instance} make no noise")
    return total, len(found)


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

def phase_margin(frequency, real, imaginary):
    """Worst phase margin in degrees of a return ratio T, where the closed loop goes as 1 / (1 + T).

    Every unity crossing counts, since a loop whose gain comes back above 1 can ring at any of
    them. T carries the inversion of negative feedback, so the margin is measured to -180."""
    frequency, real, imaginary = map(np.asarray, (frequency, real, imaginary))
    magnitude = np.log(np.hypot(real, imaginary))
    phase = np.degrees(np.unwrap(np.arctan2(imaginary, real)))
    if magnitude[0] <= 0:
        raise MeasureError("the loop gain is below 1 at the first frequency")
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls to 1 in the sweep")
    worst = None
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        crossing = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
        margin = (180 + crossing_phase + 180) % 360 - 180
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst


def loop_from_closed(real, imaginary):
    """Return ratio of a unity-feedback loop from its closed-loop transfer H = T / (1 + T)."""
    closed = np.asarray(real) + 1j * np.asarray(imaginary)
    loop = closed / (1 - closed)
    return loop.real, loop.imag


def stability_figures(folder):
    folder = pathlib.Path(folder)
    figures = []
    for path in sorted(folder.glob("loop_*.txt")):
        kind, case = path.stem.split("_", 2)[1:]
        table = read_table(path)
        frequency = column(table, "frequency", path)
        real = column(table, "re", path)
        imaginary = column(table, "im", path)
        if kind == "follower":
            real, imaginary = loop_from_closed(real, imaginary)
        margin, crossing = phase_margin(frequency, real, imaginary)
        figures.append((f"{kind}_pm_deg", margin, case))
        figures.append((f"{kind}_crossing_mhz", crossing / 1e6, case))
    kinds = {name.split("_")[0] for name, *_ in figures}
    if not {"integrator", "follower"} <= kinds:
        raise MeasureError(f"{folder}: loop files of the integrator and the follower are both needed")
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.figures")
    commands = parser.add_subparsers(dest="command", required=True)
    linear = commands.add_parser("linearity")
    linear.add_argument("path")
    noisy = commands.add_parser("noise")
    noisy.add_argument("path")
    noisy.add_argument("--interval", type=float, default=20e-6)
    noisy.add_argument("--reference", type=float, default=NOISE_REFERENCE_HZ)
    noisy.add_argument("--readout-capacitance", type=float, default=READOUT_F)
    noisy.add_argument("--temperature", type=float, default=27.0)
    noisy.add_argument("--totals", help="noise summary that must show the filter resistors")
    noisy.add_argument("--resistors", default="xfilter")
    noisy.add_argument("--choke-reference", help="the same spectrum with a choke whose resonance lies below the sweep")
    settling = commands.add_parser("settle")
    settling.add_argument("path")
    settling.add_argument("--start", type=float, required=True, help="slot start, s")
    settling.add_argument("--read", type=float, required=True, help="read instant, s")
    loops = commands.add_parser("stability")
    loops.add_argument("folder")
    options = parser.parse_args(arguments)

    try:
        if options.command == "linearity":
            lines = [f"{name} = {value:.6g}" for name, value in linearity_figures(options.path).items()]
        elif options.command == "noise":
            found = noise_figures(options.path, options.interval, options.reference,
                                  options.readout_capacitance, options.temperature)
            lines = [f"{name} = {value:.6g}" for name, value in found.items()]
            if options.totals:
                total, count = resistor_noise(options.totals, options.resistors)
                lines.append(f"filter_resistor_noise_uv = {total * 1e6:.6g}  ({count} rppd bodies)")
            if options.choke_reference:
                share = choke_share(options.path, options.choke_reference, options.interval)
                lines.append(f"choke_share_pct = {share:.6g}  (1 GH DC choke across the feedback, of the CDS variance)")
        elif options.command == "settle":
            found = settle_figures(options.path, options.start, options.read)
            lines = [f"{name} = {value:.6g}  ({case})" for name, value, case in found]
        else:
            lines = [f"{name} = {value:.6g}  ({case})" for name, value, case in stability_figures(options.folder)]
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
