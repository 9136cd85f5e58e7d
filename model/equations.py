# ----------------------------------------------------------------------------
# equations.py  channel model, one quantity a function
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import constants, integrate, optimize

BOLTZMANN = constants.Boltzmann
ELECTRON  = constants.elementary_charge


class ModelError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


# ----------------------------------------------------------------------------
# Charge gain
# ----------------------------------------------------------------------------

def feedback_factor(feedback, summing):
    """beta = Cf / (Cf + Csum), with Csum every capacitance on the summing node but Cf."""
    return feedback / (feedback + summing)


def charge_gain(feedback, summing, gain):
    """Output step per charge at a constant amplifier gain A: 1/Cf x (1 - 1/(A beta)).

    The first-order form of integrator_step, for figures where A is taken as one number."""
    return (1 - 1 / (gain * feedback_factor(feedback, summing))) / feedback


def inverse_gain(level, levels, gain_db):
    """1/A(V) of the amplifier at output level V, from its gain table in dB."""
    return 10 ** (-np.interp(level, levels, gain_db) / 20)


def summing_swing(start, stop, levels, gain_db):
    """How far the summing node falls while the output moves from start to stop:
    g = integral of dV / A(V)."""
    if stop == start:
        return 0.0
    return integrate.quad(inverse_gain, start, stop, args=(levels, gain_db), limit=200)[0]


def integrator_step(charge, feedback, summing, levels, gain_db, start):
    """Output step dV for a charge Q, from the charge balance on the summing node:

        Q = Cf x dV + (Cf + Csum) x g(start, start + dV)

    where g is summing_swing. With A constant this is dV = Q/Cf x (1 - 1/(A beta)) to first order."""
    if charge == 0:
        return 0.0
    ideal = charge / feedback

    def balance(step):
        return feedback * step + (feedback + summing) * summing_swing(start, start + step, levels, gain_db) - charge

    low, high = sorted((0.5 * ideal, 1.5 * ideal))
    return optimize.brentq(balance, low, high, xtol=1e-12)


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------

def injection_step(level, levels, steps):
    """Step that the opening acquisition switch leaves on a cap tracking V, from its table.

    The T-gate's halves conduct in turn over the range, so the step bends with level."""
    if not levels[0] <= level <= levels[-1]:
        raise ModelError(f"the tracked level {level:.4g} V is outside the injection table "
                         f"({levels[0]:g} to {levels[-1]:g} V)")
    return float(np.interp(level, levels, steps))


def follower_charge(level, levels, input_capacitance, reset_level):
    """Charge drawn by the follower input from its reset level to V: Qin = integral of Cin(v) dv."""
    if level == reset_level:
        return 0.0
    return integrate.quad(lambda v: np.interp(v, levels, input_capacitance), reset_level, level, limit=200)[0]


def shared_level(held, sample, levels, input_capacitance, reset_level):
    """Cap level V' once the follower input, reset to VPRE, has joined a sample cap held at Vc:

        Cs x (Vc - V') = Qin(V')

    so that, with Cin constant, V' - VPRE = (Vc - VPRE) x Cs / (Cs + Cin)."""
    def balance(level):
        return sample * (held - level) - follower_charge(level, levels, input_capacitance, reset_level)

    if held == reset_level:
        return held
    low, high = sorted((reset_level, held))
    return optimize.brentq(balance, low, high, xtol=1e-12)


def bus_share(sample, follower_input, bus):
    """Share of the precharged bus level left after the cap joins the bus: Cbus / (Cs + Cin + Cbus)."""
    return bus / (sample + follower_input + bus)


def bus_level(shared, offset, residue, share):
    """Bus after the cap joins it: V' plus the precharge error (offset and residue) times the bus share."""
    return shared + (offset + residue) * share


def memory_error(residue_difference, share):
    """Read after a previous channel at the high level less after one at the low level:
    the precharge residue difference times Cbus / (Cs + Cbus)."""
    return residue_difference * share


# ----------------------------------------------------------------------------
# CDS output and nonlinearity
# ----------------------------------------------------------------------------

def cds_output(charge, channel, offsets=None):
    """V(BUSP) - V(BUSN) for a charge Q, from the integrator step, the step that each opening
    acquisition switch leaves on its cap, the sharing of each sample with its follower's input and
    the precharge offset left on each bus line.

    offsets = (before, after) are functions of level that replace the channel's own follower offset,
    for mismatch draws."""
    reference = channel["reference_v"]
    levels = channel["follower_level_v"]
    capacitance = channel["follower_input_f"]
    before_offset, after_offset = offsets or (None, None)

    def read(held, extra):
        held += injection_step(held, channel["injection_level_v"], channel["injection_step_v"])
        shared = shared_level(held, channel["sample_f"], levels, capacitance, channel["precharge_reference_v"])
        offset = np.interp(shared, levels, channel["follower_offset_v"])
        if extra is not None:
            offset += extra(shared)
        follower = np.interp(shared, levels, capacitance)
        return bus_level(shared, offset, 0.0, bus_share(channel["sample_f"], follower, channel["bus_f"]))

    step = integrator_step(charge, channel["feedback_f"], channel["summing_f"], channel["amplifier_level_v"],
                           channel["amplifier_gain_db"], reference)
    return read(reference + step, after_offset) - read(reference, before_offset)


def nonlinearity(charges, outputs, full_scale_charge):
    """Worst deviation from the least-squares line, in % of the line's full-scale output."""
    charges, outputs = np.asarray(charges, float), np.asarray(outputs, float)
    if charges.size < 3:
        raise ModelError("a straight-line fit needs three charges or more")
    slope, offset = np.polyfit(charges, outputs, 1)
    if slope == 0:
        raise ModelError("the fitted gain is zero")
    residual = outputs - (slope * charges + offset)
    return float(100 * np.max(np.abs(residual)) / abs(slope * full_scale_charge))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def amplifier_density(frequency, white, corner, slope=1.0):
    """Amplifier input noise, en(f) = ew x sqrt(1 + (fc / f)^alpha) in V/rtHz."""
    return white * np.sqrt(1 + (corner / np.asarray(frequency, float)) ** slope)


def cds_variance(frequency, density, interval):
    """Variance of the difference of two samples T apart, from a one-sided density in V/rtHz:

        integral of v(f)^2 x 4 sin^2(pi f T) df

    The weight swings once every 1/T in frequency, faster than a log grid samples it at the top,
    so it is integrated exactly over each bin while v(f)^2 is taken as its bin's mean."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    phase = 2 * np.pi * frequency * interval
    weight = 2 * np.diff(frequency) - np.diff(np.sin(phase)) / (np.pi * interval)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * weight))


def output_resistance(beta, transconductance):
    """Closed-loop output resistance of the integrator, Ro = 1 / (beta gm)."""
    return 1 / (beta * transconductance)


def tracking_transfer(frequency, resistance, out_resistance, sample):
    """|H(f)| from the integrator's ideal output to the tracked cap: one pole at (R + Ro) x Cs."""
    tau = (resistance + out_resistance) * sample
    return 1 / np.sqrt(1 + (2 * np.pi * np.asarray(frequency, float) * tau) ** 2)


def resistor_density(resistance, celsius):
    """Thermal noise of a resistor, sqrt(4kTR) in V/rtHz."""
    return math.sqrt(4 * BOLTZMANN * kelvin(celsius) * resistance)


def line_density(resistance, line, feedback, celsius):
    """Output noise of the data line's series resistance, sqrt(4kTR) x Cline / Cf.

    It drives the line capacitance into the summing node like a charge source, so it is
    multiplied by Cline / Cf rather than the noise gain 1 / beta."""
    return resistor_density(resistance, celsius) * line / feedback


def readout_variance(capacitance, celsius):
    """kT/C of each bus connection, twice for the two lines: 2kT / (Cs + Cbus)."""
    return 2 * BOLTZMANN * kelvin(celsius) / capacitance


def noise_frequencies(interval):
    """Log grid from far below the CDS interval's first null to far above any pole."""
    return np.logspace(math.log10(1e-3 / interval), 10, 4000)


def tracked_densities(frequency, noise):
    """Densities at the tracked cap in V/rtHz, for a dict of the condition:

        [en(f) / beta, sqrt(4kTR), sqrt(4kT Rline) Cline / Cf] x |H(f)|

    with en(f) split into its white and flicker parts."""
    beta = feedback_factor(noise["feedback_f"], noise["summing_f"])
    transfer = tracking_transfer(frequency, noise["filter_ohm"],
                                 output_resistance(beta, noise["transconductance_s"]), noise["sample_f"])
    white = noise["white_v_per_rthz"]
    return {
        "white": white / beta * transfer,
        "flicker": white * (noise["corner_hz"] / frequency) ** (noise["slope"] / 2) / beta * transfer,
        "resistor": resistor_density(noise["filter_ohm"], noise["temperature_c"]) * transfer,
        "line": line_density(noise["line_ohm"], noise["line_f"], noise["feedback_f"], noise["temperature_c"]) * transfer,
    }


def noise_electrons(noise):
    """Input noise in electrons rms and its parts: each tracked density CDS-weighted over the
    interval, plus the readout's 2kT / (Cs + Cbus), referred to the input through the charge gain."""
    frequency = noise_frequencies(noise["interval_s"])
    variances = {name: cds_variance(frequency, density, noise["interval_s"])
                 for name, density in tracked_densities(frequency, noise).items()}
    variances["readout"] = readout_variance(noise["sample_f"] + noise["bus_f"], noise["temperature_c"])
    gain = charge_gain(noise["feedback_f"], noise["summing_f"], noise["gain"])
    parts = {name: math.sqrt(value) / gain / ELECTRON for name, value in variances.items()}
    parts["total"] = math.sqrt(sum(variances.values())) / gain / ELECTRON
    return parts


# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------

def ripple_shift(amplitude, harmonics, transfers):
    """Largest CDS shift from a square ripple of peak amplitude a sampled at two instants:
    twice the sum over its odd harmonics k of 4a / (pi k) x |H(k f0)|."""
    total = 0.0
    for harmonic, transfer in zip(harmonics, transfers):
        if harmonic % 2 != 1:
            raise ModelError(f"a square wave has no harmonic {harmonic}")
        total += 4 * amplitude / (math.pi * harmonic) * transfer
    return 2 * total
