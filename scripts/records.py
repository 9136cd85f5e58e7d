# ----------------------------------------------------------------------------
# records.py  2,000-frame noise and linearity records of the model
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np
from scipy import stats

from measure import model_bench
from model import equations, frames, parameters as parameter_file
from model.equations import ELECTRON, ModelError

CONFIG  = "bench/records.toml"
BENCH   = "model_blocks"
CORNER  = "typical"

# Record size and the seed of every draw, the signoff samples' included
RECORD_SEED     = 20251
SAMPLES         = 20
FRAMES          = 2000
NOISE_CHANNELS  = 20
LINEAR_CHANNELS = 100

# Frame timing of the noise record: a sample pair every period, 20 us apart
NOISE_STEP   = 20e-9
NOISE_PERIOD = 40e-6

# Linearity condition: 2 pF, BW 0 and the transient benches' 5 us CDS interval
LINEAR_INTERVAL = 5e-6

NOISE_LIMIT_E     = 700.0
NONLINEARITY_LIMIT = 0.2


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

def block_samples(out, jobs):
    """Run the block decks at every mismatch sample and read their parameter files.

    Returns the command, the parameter dicts and (sample, reason) of each sample that failed."""
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(SAMPLES),
             "--seed", str(RECORD_SEED), "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(words, capture_output=True, text=True)
    folder = pathlib.Path(out) / "spec" / BENCH
    if not folder.is_dir():
        raise ModelError(f"signoff wrote no {folder}: {(done.stderr or done.stdout).strip()[-400:]}")
    # signoff names each sample's folder after its seed
    runs = sorted(folder.glob(f"{CORNER}_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    samples, failures = [], []
    if len(runs) != SAMPLES:
        failures.append(("all", f"signoff ran {len(runs)} of {SAMPLES} samples"))
    for run in runs:
        index = run.name.rsplit("_", 1)[1]
        try:
            samples.append(parameter_file.load(run / "model_parameters.json"))
        except ModelError as error:
            log = run / "command.log"
            reason = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else []
            failures.append((index, reason[0] if reason else str(error)))
    if len(samples) < 2:
        raise ModelError(f"only {len(samples)} of {SAMPLES} mismatch samples gave parameters")
    return " ".join(words), samples, failures


# ----------------------------------------------------------------------------
# Noise record
# ----------------------------------------------------------------------------

def noise_record(samples, generator):
    """Input noise of FRAMES frames at the noise row's conditions, on NOISE_CHANNELS drawn
    channels. Each channel's tracked-cap noise is synthesised over its frames and read as
    CDS pairs, and each read adds the kT/C of its two bus connections."""
    per_channel = FRAMES // NOISE_CHANNELS
    count = int(round(per_channel * NOISE_PERIOD / NOISE_STEP)) + 1
    reads, analytic, failures = [], [], []
    for channel in range(NOISE_CHANNELS):
        try:
            condition = model_bench.noise_condition(frames.draw(samples, generator))

            def density(frequency):
                return np.sqrt(sum(part ** 2 for part in equations.tracked_densities(frequency, condition).values()))

            tracked = frames.shaped_noise(generator, density, NOISE_STEP, count)
            cds = frames.cds_reads(tracked, NOISE_STEP, condition["interval_s"], NOISE_PERIOD)[:per_channel]
            readout = equations.readout_variance(condition["sample_f"] + condition["bus_f"], condition["temperature_c"])
            cds = cds + generator.normal(0.0, math.sqrt(readout), cds.size)
            gain = equations.charge_gain(condition["feedback_f"], condition["summing_f"], condition["gain"])
            reads.append(cds / gain / ELECTRON)
            analytic.append(equations.noise_electrons(condition)["total"])
        except (ModelError, ValueError) as error:
            failures.append((channel, str(error)))
    reads = np.concatenate(reads) if reads else np.array([])
    return reads, np.array(analytic), failures


# ----------------------------------------------------------------------------
# Linearity record
# ----------------------------------------------------------------------------

def linear_noise_condition(parameters):
    """The noise condition at the linearity bench's setting: 2 pF, BW 0 and 5 us, with the pixel."""
    channel = model_bench.chain_channel(parameters)
    condition = model_bench.noise_condition(parameters)
    gain = 10 ** (np.interp(parameters["reference_v"], parameters["amplifier_level_v"], parameters["amplifier_gain_db"]) / 20)
    return condition | {"feedback_f": channel["feedback_f"], "summing_f": channel["summing_f"], "gain": gain,
                        "filter_ohm": parameters["filter_0_ohm"], "interval_s": LINEAR_INTERVAL}


def linearity_record(samples, generator):
    """CDS outputs of FRAMES frames, LINEAR_CHANNELS drawn channels each read at FRAMES /
    LINEAR_CHANNELS charges from 0 to 3 pC at 2 pF. The before and after reads of a channel go
    through two followers drawn apart, and each frame carries its own noise."""
    charges = np.linspace(0.0, model_bench.FULL_SCALE, FRAMES // LINEAR_CHANNELS)
    results, failures = [], []
    for channel in range(LINEAR_CHANNELS):
        try:
            after = frames.draw(samples, generator)
            before = frames.draw(samples, generator)
            levels = after["follower_level_v"]
            moved = np.subtract(before["follower_offset_v"], after["follower_offset_v"])
            offsets = (lambda level: float(np.interp(level, levels, moved)), None)
            inputs = model_bench.chain_channel(after)
            clean = np.array([equations.cds_output(charge, inputs, offsets) for charge in charges])
            condition = linear_noise_condition(after)
            sigma = equations.noise_electrons(condition)["total"] * ELECTRON * equations.charge_gain(
                condition["feedback_f"], condition["summing_f"], condition["gain"])
            noisy = clean + generator.normal(0.0, sigma, charges.size)
            results.append({
                "outputs": noisy,
                "nonlinearity": equations.nonlinearity(charges, noisy, model_bench.FULL_SCALE),
                "bow": equations.nonlinearity(charges, clean, model_bench.FULL_SCALE),
                "gain": np.polyfit(charges, noisy, 1)[0] * 1e-12,
                "pedestal": np.polyfit(charges, noisy, 1)[1],
                "sigma": sigma,
            })
        except (ModelError, ValueError) as error:
            failures.append((channel, str(error)))
    return charges, results, failures


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_noise(path, reads, analytic):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.hist(reads, bins=50, density=True, color="0.7", label=f"{reads.size} frames")
    span = np.linspace(reads.min(), reads.max(), 200)
    sigma = float(np.sqrt(np.mean(analytic ** 2)))
    axes.plot(span, stats.norm.pdf(span, 0.0, sigma), "k-", label=f"model, {sigma:.0f} e rms")
    axes.set_xlabel("CDS read, input-referred (e)")
    axes.set_ylabel("density (1/e)")
    axes.legend(frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_linearity(path, charges, results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for result in results:
        line = np.polyval(np.polyfit(charges, result["outputs"], 1), charges)
        axes.plot(charges * 1e12, 1e3 * (result["outputs"] - line), color="0.4", linewidth=0.4)
    axes.set_xlabel("input charge (pC)")
    axes.set_ylabel("deviation from own line (mV)")
    axes.set_title(f"{len(results)} drawn channels at 2 pF", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(rows):
    width = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * size for size in width)
    lines = [rule]
    for number, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(size) for cell, size in zip(row, width)).rstrip())
        if number == 0:
            lines.append(rule)
    return lines + [rule, ""]


def write(path, commit, command, block_failures, noise, linearity):
    reads, analytic, noise_failures = noise
    charges, results, linear_failures = linearity
    rms = float(np.sqrt(np.mean(reads ** 2)))
    low = rms * math.sqrt((reads.size - 1) / stats.chi2.ppf(0.975, reads.size - 1))
    high = rms * math.sqrt((reads.size - 1) / stats.chi2.ppf(0.025, reads.size - 1))
    nonlinearity = np.array([result["nonlinearity"] for result in results])
    bow = np.array([result["bow"] for result in results])
    gains = np.array([result["gain"] for result in results])
    pedestals = np.array([result["pedestal"] for result in results])
    sigmas = np.array([result["sigma"] for result in results])
    over = [index for index, value in enumerate(nonlinearity) if value > NONLINEARITY_LIMIT]

    text = [
        ".. " + "-" * 76,
        ".. records.rst  2,000-frame noise and linearity records of the model",
        ".. " + "-" * 76,
        "",
        ".. Generated by `make records` (scripts/records.py). Do not edit by hand.",
        "",
        "=============",
        "Model records",
        "=============",
        "",
        f"The records below were made by `make records` outside CI, at commit {commit}, with",
        f"seed {RECORD_SEED} for the mismatch samples and every draw. The model's block decks ran at",
        f"{SAMPLES} mismatch samples at the typical corner with the command below, and each record's",
        "channels were drawn from the spread of the parameter files that those samples wrote, with",
        "the samples' covariance.",
        "",
        "::",
        "",
        f"   $ {command}",
        "",
    ]
    text += ["1. Failures", "===========", ""]
    entries = ([f"block sample {index}: {reason}" for index, reason in block_failures] +
               [f"noise channel {index}: {reason}" for index, reason in noise_failures] +
               [f"linearity channel {index}: {reason}" for index, reason in linear_failures] +
               [f"linearity channel {index}: nonlinearity {nonlinearity[index]:.4f} % FS over {NONLINEARITY_LIMIT} %"
                for index in over])
    if rms > NOISE_LIMIT_E:
        entries.append(f"noise record: {rms:.1f} e rms over {NOISE_LIMIT_E:.0f} e")
    if entries:
        text += ["The following samples, channels and limits failed. They are kept in the counts below.", ""]
        text += [f"- {entry}" for entry in entries] + [""]
    else:
        text += [f"No block sample or drawn channel failed, and both records hold their limits.", ""]

    text += ["2. Noise record", "===============", ""]
    text += [f"{reads.size} frames were read on {NOISE_CHANNELS} drawn channels at 133 fF, BW 3 and a 20 us CDS",
             "interval. Each channel's noise at the tracked cap was synthesised from the model's",
             "densities over its frames, read in CDS pairs and given the readout's kT/C, so the record",
             "carries the 1/f noise's correlation between frames. The results are given in the",
             "following table.", ""]
    text += table([
        ["Quantity", "Value", "Unit"],
        ["Frames", f"{reads.size}", ""],
        ["Record rms", f"{rms:.1f}", "e"],
        ["95 % interval of the rms", f"{low:.1f} to {high:.1f}", "e"],
        ["Model, mean over the channels", f"{float(np.sqrt(np.mean(analytic ** 2))):.1f}", "e"],
        ["Model, range over the channels", f"{analytic.min():.1f} to {analytic.max():.1f}", "e"],
        ["Record mean", f"{reads.mean():.1f}", "e"],
        ["Limit", f"{NOISE_LIMIT_E:.0f}", "e"],
    ])
    text += [".. image:: noise_record.png", ""]

    text += ["3. Linearity record", "===================", ""]
    text += [f"{len(results) * charges.size} frames were read on {len(results)} drawn channels, each at {charges.size} "
             "charges from 0 to",
             "3 pC at 2 pF. The before and after reads of a channel pass two followers drawn",
             "apart, and each frame carries the model's noise at BW 0 and a 5 us CDS interval. Each",
             "sample cap keeps the step that its acquisition switch leaves at its level, drawn from the",
             "samples' injection decks. The nonlinearity is the worst deviation from each channel's own",
             "line in % of its full scale, and the bow is the same without noise. The results are",
             "given in the following table.", ""]
    text += table([
        ["Quantity", "Value", "Unit"],
        ["Frames", f"{len(results) * charges.size}", ""],
        ["Nonlinearity, worst channel", f"{nonlinearity.max():.4f}", "% FS"],
        ["Nonlinearity, median channel", f"{np.median(nonlinearity):.4f}", "% FS"],
        ["Bow without noise, worst channel", f"{bow.max():.4f}", "% FS"],
        ["Bow without noise, median channel", f"{np.median(bow):.4f}", "% FS"],
        ["Channels over the limit", f"{len(over)}", ""],
        ["Gain, mean", f"{gains.mean():.5f}", "V/pC"],
        ["Gain, spread (sigma / mean)", f"{100 * gains.std(ddof=1) / gains.mean():.4f}", "%"],
        ["Pedestal, sigma", f"{1e3 * pedestals.std(ddof=1):.3f}", "mV"],
        ["Frame noise, mean", f"{1e6 * sigmas.mean():.1f}", "uV rms"],
        ["Limit", f"{NONLINEARITY_LIMIT}", "% FS"],
    ])
    text += [".. image:: linearity_record.png", ""]
    pathlib.Path(path).write_text("\n".join(text))
    return entries


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="records")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0:
        print("records: error: not in a git checkout", file=sys.stderr)
        return 2
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    commit = commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
    doc = pathlib.Path(options.doc)
    if not doc.is_dir():
        print(f"records: error: {doc}: no such folder", file=sys.stderr)
        return 2

    try:
        command, samples, block_failures = block_samples(options.out, options.jobs)
        generator = np.random.default_rng(RECORD_SEED)
        noise = noise_record(samples, generator)
        linearity = linearity_record(samples, generator)
        if noise[0].size == 0 or not linearity[1]:
            raise ModelError("every drawn channel of a record failed")
    except ModelError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1

    plot_noise(doc / "noise_record.png", noise[0], noise[1])
    plot_linearity(doc / "linearity_record.png", linearity[0], linearity[1])
    entries = write(doc / "records.rst", commit, command, block_failures, noise, linearity)
    for entry in entries:
        print(f"records: failed: {entry}", file=sys.stderr)
    print(f"records: written to {doc / 'records.rst'}, {len(entries)} failures recorded there")
    return 0


if __name__ == "__main__":
    sys.exit(main())
