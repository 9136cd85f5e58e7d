# ----------------------------------------------------------------------------
# plot_timing.py  generates doc/before_sample_wait.png from the timing bench
# ----------------------------------------------------------------------------

"""Runs the timing bench at slow_cold for every BW setting and CF code, writes
doc/before_sample_wait.png and build/datasheet/timing/timing.csv, and prints the table for the
datasheet."""

import argparse
import math
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from scripts import datasheet_sim as sim

CONFIG = "bench/datasheet.toml"
CORNER = "slow_cold"
BWS    = [0, 1, 2, 3]
CODES  = list(range(1, 16))

# The sequencer opens the bypass and the before cap 26 ns after IRST and SBEF fall, and the
# integrator reset RESET_HOLD clock cycles after the bypass, so SBEF may fall the hold after
# IRST plus the settling wait.
SEQUENCER       = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv"
CLOCK_NS        = 10
SAMPLE_TAKEN_NS = 26


def reset_hold_ns(path=SEQUENCER):
    """The integrator reset's hold after the bypass, from the sequencer's RESET_HOLD."""
    found = re.findall(r"localparam\s+int\s+RESET_HOLD\s*=\s*(\d+)\s*;", pathlib.Path(path).read_text())
    if len(found) != 1:
        raise SystemExit(f"plot_timing: error: {path}: no single RESET_HOLD parameter")
    return int(found[0]) * CLOCK_NS


def sbef_delay_us(wait_us, hold_ns):
    """Shortest IRST fall to SBEF fall, on the 10 ns clock, for a settling wait."""
    cycles = round((wait_us * 1000 + hold_ns) / CLOCK_NS, 6)
    return math.ceil(cycles) * CLOCK_NS / 1000


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plot_timing")
    parser.add_argument("--out", default="build/datasheet/timing")
    parser.add_argument("--plot", default="doc/before_sample_wait.png")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    out = pathlib.Path(options.out)
    hold_ns = reset_hold_ns()

    try:
        revision = sim.commit()
        runs = sim.simulate(CONFIG, "timing", CORNER, out, {"bw": BWS, "code": CODES}, options.jobs)
        table = {}
        for bw in BWS:
            for code in CODES:
                _, printed = runs[sim.key({"bw": bw, "code": code})]
                where = f"BW {bw}, code {code}"
                table[bw, code] = {name: sim.figure(printed, name, where)
                                   for name in ("tau_us", "wait_us", "settle_us")}
    except sim.RunError as error:
        print(f"plot_timing: error: {error}", file=sys.stderr)
        return 1

    # Table for the datasheet
    rows = ["bw,code,tau_us,wait_us,settle_us,sbef_delay_us"]
    for (bw, code), found in sorted(table.items()):
        rows.append(f"{bw},{code},{found['tau_us']:.3f},{found['wait_us']:.2f},{found['settle_us']:.2f},"
                    f"{sbef_delay_us(found['wait_us'], hold_ns):.2f}")
    csv = out / "timing.csv"
    csv.parent.mkdir(parents=True, exist_ok=True)
    csv.write_text("\n".join(rows) + "\n")
    print("\n".join(rows))

    # Plot
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for bw in BWS:
        axes.plot(CODES, [sbef_delay_us(table[bw, code]["wait_us"], hold_ns) for code in CODES], "o-",
                  markersize=3, label=f"BW {bw}")
    axes.set_xlabel("CF code (133 fF steps)")
    axes.set_ylabel("IRST fall to SBEF fall (us)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title(f"Timing bench, slow_cold, 5 tau_total + {hold_ns / 1000:g} us ({revision})", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.plot, metadata={"Software": "scripts/plot_timing.py"})
    print(f"plot_timing: wrote {options.plot} and {csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
