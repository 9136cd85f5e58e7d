# ----------------------------------------------------------------------------
# model_bench.py  model bench: block runs, fit, model figures, one frame
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

from measure.figures import NOISE_REFERENCE_HZ, READOUT_F, MeasureError, column, noise_figures, read_table
from measure import model_decks as decks
from measure import command_deck, ngspice_log
from model import equations, parameters as parameter_file
from model.equations import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

# Capacitances of the benches around the channel, and the test cap at its nominal value
LINE_F       = 30e-12
LINE_OHM     = 1e3
PIXEL_F      = 1e-12
TEST_F       = 1.5e-12
BUS_LOAD_F   = 5e-12

FRAME_CHARGE    = 1e-12
FULL_SCALE      = 3e-12
NOISE_INTERVAL  = 20e-6
RIPPLE_PEAK     = 0.01
NOISE_FIT_BAND  = (100.0, 3e6)
LEVEL_TOLERANCE = 0.01

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")

VALUE_LINE = re.compile(r"^(block|frame) (\w+) (\S+) = (.*)$")
NONLINEARITY_LINE = re.compile(r"^nonlinearity_pct = (\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ngspice(name, deck, folder):
    """Run one deck in its own folder and return its log, or raise ModelError if the run failed.

    Each deck's log is run.log in its folder, where the CI's CPU report finds it."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    bad = ngspice_log.failure_line(text)
    if done.returncode != 0 or bad:
        reason = bad or f"exit status {done.returncode}"
        raise ModelError(f"ngspice run {name} failed: {reason} (see {folder / 'run.log'})")
    if not ngspice_log.finished(text):
        raise ModelError(f"ngspice run {name} printed no rusage line (see {folder / 'run.log'})")
    return text


def cpu_seconds(text):
    return float(ngspice_log.ANALYSIS_LINE.findall(text)[-1])


def printed_values(text, kind, source):
    """{name: {label: value}} of the 'block NAME LABEL = VALUE' lines of a log."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match or match[1] != kind:
            continue
        name, label, word = match[2], match[3], match[4].strip()
        try:
            number = float(word)
        except ValueError:
            raise ModelError(f"{source}: {name} at {label} is '{word}', not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{source}: {name} at {label} is not finite")
        if label in values.setdefault(name, {}):
            raise ModelError(f"{source}: {name} at {label} was printed twice")
        values[name][label] = number
    return values


def table(values, name, labels, source):
    """The values of name at each label, in order, or ModelError for one that is missing."""
    found = values.get(name, {})
    missing = [label for label in labels if label not in found]
    if missing:
        raise ModelError(f"{source}: no {name} at {', '.join(missing)}")
    return [found[label] for label in labels]


# Frames and tail of the chain bench's record, as the Makefile sets them
CHAIN_RECORD = {"FRAMES": 3, "TAIL": 2000}


def chain_record(folder):
    """The chain bench's sequencer record, made again in the run folder."""
    folder = pathlib.Path(folder)
    compiled, record = folder / "chain_record.vvp", folder / "chain_record.inc"
    sources = [ROOT / "bench" / "periodic_schedule.sv", ROOT / "bench" / "sequencer_record.sv", ROOT / "rtl" / "sequencer.sv"]
    frames, tail = CHAIN_RECORD["FRAMES"], CHAIN_RECORD["TAIL"]
    steps = [["iverilog", "-g2012", "-o", str(compiled), "-s", "periodic_schedule",
              "-P", f"periodic_schedule.FRAMES={frames}", "-P", f"periodic_schedule.TAIL={tail}", *map(str, sources)],
             ["vvp", "-n", str(compiled), f"+schedule=bench/periodic_schedule.sv,FRAMES={frames},TAIL={tail}",
              f"+out={record}"]]
    for step in steps:
        done = subprocess.run(step, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"{step[0]} failed: {(done.stderr or done.stdout).strip()[:300]}")
    if not record.is_file() or "stop=" not in record.read_text():
        raise ModelError(f"{record}: the sequencer wrote no record")
    return record


def driven_channel(folder):
    output = pathlib.Path(folder) / "channel_driven.spice"
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "channel_driven.py"),
                           str(ROOT / "netlist" / "channel.spice"), str(output)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"channel_driven failed: {done.stderr.strip()[:300]}")
    return output


def bench_deck(path, header, netlist):
    """A bench deck of the project on the corner's header and netlist, for a run of its own."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such bench deck")
    try:
        return command_deck.assemble(path.read_text(), path, path.parent, header, netlist)
    except command_deck.DeckError as error:
        raise ModelError(str(error)) from None


def linearity_figure(path):
    """The nonlinearity that the linearity bench printed, from its log or from the post's output."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no linearity bench output")
    found = NONLINEARITY_LINE.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise ModelError(f"{path}: expected one 'nonlinearity_pct = ' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{path}: nonlinearity_pct is '{found[0]}', not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ModelError(f"{path}: nonlinearity_pct = {found[0]} is no nonlinearity")
    return value


# ----------------------------------------------------------------------------
# Parameter fit
# ----------------------------------------------------------------------------

def fit_noise(path, band=NOISE_FIT_BAND):
    """ew, fc and alpha of en(f)^2 = ew^2 (1 + (fc / f)^alpha), by least squares on the log of
    the spectrum."""
    try:
        spectrum = read_table(path)
        frequency = column(spectrum, "frequency", path)
        density = column(spectrum, "inoise_spectrum", path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    inside = (frequency >= band[0]) & (frequency <= band[1]) & (density > 0)
    if inside.sum() < 10:
        raise ModelError(f"{path}: fewer than 10 points between {band[0]:g} and {band[1]:g} Hz")
    frequency, power = frequency[inside], density[inside] ** 2

    def misfit(unknowns):
        white, corner, slope = np.exp(unknowns[0]), np.exp(unknowns[1]), unknowns[2]
        return np.log(white * (1 + (corner / frequency) ** slope)) - np.log(power)

    start = [np.log(power[-1]), np.log(max(power[0] / power[-1] - 1, 1e-3) * frequency[0]), 1.0]
    found = optimize.least_squares(misfit, start, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 2.5]))
    if not found.success:
        raise ModelError(f"{path}: the noise fit did not converge ({found.message})")
    return math.sqrt(np.exp(found.x[0])), float(np.exp(found.x[1])), float(found.x[2])


def extract(block, noise_path, corner, temperature, supply):
    """The parameter file's contents from the block runs' figures."""
    levels = [f"{level:g}" for level in decks.LEVELS]
    probe = f"{decks.PROBE_LEVEL:g}"
    misses = dict(zip(levels, table(block, "amplifier_level_error_v", levels, "amplifier run")))
    misses[f"summing {probe}"] = table(block, "summing_level_error_v", [probe], "amplifier run")[0]
    for label, miss in misses.items():
        if abs(miss) > LEVEL_TOLERANCE:
            raise ModelError(f"amplifier run: the output at {label} V missed by {1000 * miss:.3g} mV")
    white, noise_corner, noise_slope = fit_noise(noise_path)
    ripple_labels = [f"{frequency:g}" for frequency in decks.RIPPLE_FREQUENCIES]
    residue_labels = [f"{level:g}" for level in decks.RESIDUE_LEVELS]
    injection_labels = [f"{level:g}" for level in decks.INJECTION_LEVELS]
    one = lambda name, label: table(block, name, [label], "block run")[0]
    return {
        "corner":                 corner,
        "made_by":                "measure.model_bench block runs",
        "temperature_c":          temperature,
        "supply_v":               supply,
        "reference_v":            0.8,
        "precharge_reference_v":  0.8,
        "feedback_1_f":           one("feedback_f", "1"),
        "feedback_15_f":          one("feedback_f", "15"),
        "amplifier_level_v":      [float(level) for level in decks.LEVELS],
        "amplifier_gain_db":      table(block, "amplifier_gain_db", levels, "block run"),
        "amplifier_input_f":      one("amplifier_input_f", probe),
        "amplifier_gm_s":         one("amplifier_gm_s", probe),
        "noise_white_v_per_rthz": white,
        "noise_corner_hz":        noise_corner,
        "noise_flicker_slope":    noise_slope,
        "follower_level_v":       [float(level) for level in decks.LEVELS],
        "follower_input_f":       table(block, "follower_input_f", levels, "block run"),
        "follower_offset_v":      table(block, "follower_offset_v", levels, "block run"),
        "sample_f":               one("sample_f", f"{decks.CAP_LEVEL:g}"),
        "bus_core_f":             one("bus_core_f", f"{decks.CAP_LEVEL:g}"),
        "filter_0_ohm":           one("filter_ohm", "0"),
        "filter_3_ohm":           one("filter_ohm", "3"),
        "injection_level_v":      [float(level) for level in decks.INJECTION_LEVELS],
        "injection_step_v":       table(block, "injection_step_v", injection_labels, "injection run"),
        "residue_target_v":       [float(level) for level in decks.RESIDUE_LEVELS],
        "residue_difference_v":   [1e-6 * value for value in table(block, "residue_difference_uv", residue_labels, "residue run")],
        "ripple_frequency_hz":    [float(frequency) for frequency in decks.RIPPLE_FREQUENCIES],
        "ripple_avdd":            table(block, "ripple_avdd", ripple_labels, "block run"),
        "ripple_vss":             table(block, "ripple_vss", ripple_labels, "block run"),
    }


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def chain_channel(parameters):
    """Model inputs at the chain bench's conditions: 2 pF, the 30 pF line and the 1 pF pixel source."""
    return {
        "reference_v":           parameters["reference_v"],
        "precharge_reference_v": parameters["precharge_reference_v"],
        "feedback_f":            parameters["feedback_15_f"],
        "summing_f":             LINE_F + PIXEL_F + TEST_F + parameters["amplifier_input_f"],
        "amplifier_level_v":     parameters["amplifier_level_v"],
        "amplifier_gain_db":     parameters["amplifier_gain_db"],
        "follower_level_v":      parameters["follower_level_v"],
        "follower_input_f":      parameters["follower_input_f"],
        "follower_offset_v":     parameters["follower_offset_v"],
        "injection_level_v":     parameters["injection_level_v"],
        "injection_step_v":      parameters["injection_step_v"],
        "sample_f":              parameters["sample_f"],
        "bus_f":                 BUS_LOAD_F + parameters["bus_core_f"],
    }


def noise_condition(parameters):
    """Model inputs at the noise row's conditions: 133 fF, BW = 3, 20 us, the 30 pF line alone.
    The idle bank caps sit on VREF and load the summing node."""
    idle = parameters["feedback_15_f"] - parameters["feedback_1_f"]
    gain = 10 ** (np.interp(parameters["reference_v"], parameters["amplifier_level_v"], parameters["amplifier_gain_db"]) / 20)
    return {
        "feedback_f":         parameters["feedback_1_f"],
        "summing_f":          LINE_F + TEST_F + parameters["amplifier_input_f"] + idle,
        "gain":               gain,
        "transconductance_s": parameters["amplifier_gm_s"],
        "white_v_per_rthz":   parameters["noise_white_v_per_rthz"],
        "corner_hz":          parameters["noise_corner_hz"],
        "slope":              parameters["noise_flicker_slope"],
        "filter_ohm":         parameters["filter_3_ohm"],
        "line_ohm":           LINE_OHM,
        "line_f":             LINE_F,
        "sample_f":           parameters["sample_f"],
        "bus_f":              BUS_LOAD_F + parameters["bus_core_f"],
        "interval_s":         NOISE_INTERVAL,
        "temperature_c":      parameters["temperature_c"],
    }


def model_figures(parameters):
    """(name, value, note) of every figure of the model at one corner."""
    channel = chain_channel(parameters)
    cds = equations.cds_output(FRAME_CHARGE, channel)
    charges = np.linspace(0, FULL_SCALE, 13)
    outputs = [equations.cds_output(charge, channel) for charge in charges]
    gain = np.polyfit(charges, outputs, 1)[0]
    noise = equations.noise_electrons(noise_condition(parameters))
    share = equations.bus_share(channel["sample_f"], float(np.mean(channel["follower_input_f"])), channel["bus_f"])
    memory = [equations.memory_error(difference, share) for difference in parameters["residue_difference_v"]]
    harmonics = [round(frequency / parameters["ripple_frequency_hz"][0]) for frequency in parameters["ripple_frequency_hz"]]
    ripple = {supply: equations.ripple_shift(RIPPLE_PEAK, harmonics, parameters[f"ripple_{supply}"]) for supply in ("avdd", "vss")}

    figures = [
        ("model_cds_out_v", cds, "from the model, 1 pC at 2 pF"),
        ("model_gain_v_per_pc", gain * 1e-12, "from the model, line through 0 to 3 pC at 2 pF"),
        ("model_nonlinearity_pct", equations.nonlinearity(charges, outputs, FULL_SCALE),
         "from the model, 0 to 3 pC at 2 pF, no mismatch"),
        ("model_noise_e", noise["total"], "from the model, 133 fF, BW 3, 20 us CDS"),
    ]
    for part in ("white", "flicker", "resistor", "line", "readout"):
        figures.append((f"model_noise_{part}_e", noise[part], "from the model, part of model_noise_e"))
    for target, value in zip(parameters["residue_target_v"], memory):
        figures.append(("model_memory_mv", 1000 * value, f"from the model, read at {target:g} V"))
    for supply, value in ripple.items():
        figures.append(("model_ripple_mv", 1000 * value,
                        f"from the model, {supply.upper()}, sampled 10 MHz square of 20 mV at 133 fF, BW 0"))
    return figures


def agreement(model, transistors):
    """Model against transistors in percent of the transistors' figure."""
    if transistors == 0:
        raise ModelError("the transistor frame read 0 V")
    return 100 * (model - transistors) / transistors


def departure(output, charge, feedback):
    """Departure of a CDS output from Q / Cf, in percent of Q / Cf."""
    if charge <= 0 or feedback <= 0:
        raise ModelError("the departure from Q / Cf needs a positive charge and Cf")
    return agreement(output, charge / feedback)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def settings():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
    found = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(found[name]).is_file():
            raise ModelError(f"{name}: {found[name]} is not a file")
    try:
        found["SIGNOFF_TEMP"], found["SIGNOFF_VDD"] = float(found["SIGNOFF_TEMP"]), float(found["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    return found


def run(blocks_only=False, linearity=None):
    given = settings()
    folder = pathlib.Path(given["SIGNOFF_DIR"])
    header, netlist = given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"]
    integrator = ROOT / "netlist" / "charge_integrator.spice"
    cpu = {}

    # block runs
    runs = {
        "amplifier": decks.amplifier_deck(header, netlist),
        "summing":   decks.summing_deck(header, netlist),
        "noise":     decks.noise_deck(header, netlist),
        "follower":  decks.follower_deck(header, netlist),
        "passive":   decks.passive_deck(header, netlist),
        "path":      decks.path_deck(header, netlist, integrator),
        "residue":   decks.residue_deck(header, netlist, ROOT / "bench" / "control.inc"),
        "injection": decks.injection_deck(header, netlist, ROOT / "bench" / "control.inc"),
    }
    block = {}
    for name, text in runs.items():
        log = ngspice(name, text, folder)
        cpu[name] = cpu_seconds(log)
        for quantity, values in printed_values(log, "block", f"{name} run").items():
            if quantity in block:
                raise ModelError(f"{name} run: {quantity} was printed by another run too")
            block[quantity] = values

    # parameters, written and read back as every later use reads them
    path = folder / "model_parameters.json"
    parameter_file.save(extract(block, folder / "noise" / "amplifier_noise.txt", given["SIGNOFF_CORNER"],
                                given["SIGNOFF_TEMP"], given["SIGNOFF_VDD"]), path)
    parameters = parameter_file.load(path)
    figures = model_figures(parameters)

    # The linearity bench is no part of this run. Its figure is printed beside the model's where
    # its output is given, outside CI.
    for index, (name, value, note) in enumerate(figures):
        if name == "model_nonlinearity_pct":
            beside = (f"linearity bench {linearity_figure(linearity):.4g} % FS from {linearity}" if linearity
                      else "no linearity bench output given")
            figures[index] = (name, value, f"{note}; {beside}")

    # transistor noise, the noise bench's own deck at this corner
    if not blocks_only:
        text = ngspice("noise_bench", bench_deck(ROOT / "bench" / "noise.sp", header, netlist), folder)
        cpu["noise_bench"] = cpu_seconds(text)
        try:
            bench_noise = noise_figures(folder / "noise_bench" / "noise.txt", NOISE_INTERVAL, NOISE_REFERENCE_HZ,
                                        READOUT_F, given["SIGNOFF_TEMP"])["noise_e"]
        except MeasureError as error:
            raise ModelError(f"noise bench: {error}") from None
        model_noise = dict((name, value) for name, value, _ in figures)["model_noise_e"]
        figures[:0] = [
            ("noise_against_bench_pct", agreement(model_noise, bench_noise),
             f"model {model_noise:.1f} e against the noise bench's {bench_noise:.1f} e"),
        ]

    # transistor frame
    if not blocks_only:
        record, driven = chain_record(folder), driven_channel(folder)
        parts = [ROOT / "bench" / name for name in ("channel_bench.inc", "channel_replay.inc", "channel_static.inc")]
        text = ngspice("frame", decks.frame_deck(header, netlist, integrator, driven, record, parts), folder)
        cpu["frame"] = cpu_seconds(text)
        transistors = table(printed_values(text, "frame", "frame run"), "cds_out_v", ["1"], "frame run")[0]
        model = dict((name, value) for name, value, _ in figures)["model_cds_out_v"]
        feedback = parameters["feedback_15_f"]
        model_departure = departure(model, FRAME_CHARGE, feedback)
        frame_departure = departure(transistors, FRAME_CHARGE, feedback)
        figures[:0] = [
            ("agreement_pct", agreement(model, transistors), f"model {model:.6f} V against transistors {transistors:.6f} V"),
            ("departure_error_pct", model_departure - frame_departure,
             f"model {model_departure:.4f} % against the frame's {frame_departure:.4f} % from Q / Cf, "
             f"Cf {feedback * 1e12:.5g} pF"),
            ("transistor_cds_out_v", transistors, "whole channel with the extracted core, set A, one frame"),
        ]
    figures.append(("model_cpu_s", sum(cpu.values()), " + ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items())))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.model_bench")
    parser.add_argument("--blocks-only", action="store_true",
                        help="block runs and model figures, no transistor frame or noise bench")
    parser.add_argument("--linearity", help="log or post output of a linearity bench run at the same corner")
    options = parser.parse_args(arguments)
    try:
        figures = run(options.blocks_only, options.linearity)
    except ModelError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value, note in figures:
        print(f"{name} = {value:.6g}  ({note})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
