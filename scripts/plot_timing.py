# ----------------------------------------------------------------------------
# plot_timing.py  generates doc/before_sample_wait.png from the timing bench
# ----------------------------------------------------------------------------

"""Runs the timing bench at slow_cold for every BW setting and CF code, writes
doc/before_sample_wait.png and build/datasheet/timing/timing.csv, and prints the table for the
datasheet."""

import argparse
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from scripts import datasheet_sim as sim

CONFIG = "bench/datasheet.toml"
CORNER = "slow_cold"
BWS    = [0, 1, 2, 3]
CODES  = list(range(1, 16))

# The sequencer opens the integrator reset 126 ns after IRST falls and opens the before cap
# 26 ns after SBEF falls, both on the 10 ns clock, so SBEF may fall 100 ns after IRST plus the
# settling wait.
RESET_OPENS_NS  = 126
SAMPLE_TAKEN_NS = 26


def sbef_delay_us(wait_us):
    """Shortest IRST fall to SBEF fall, on the 10 ns clock, for a settling wait."""
    cycles = round((wait_us * 1000 + RESET_OPENS_NS - SAMPLE_TAKEN_NS) / 10, 6)
    return math.ceil(cycles) * 10 / 1000


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plot_timing")
    parser.add_argument("--out", default="build/datasheet/timing")
    parser.add_argument("--plot", default="doc/before_sample_wait.png")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    out = pathlib.Path(options.out)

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
                    f"{sbef_delay_us(found['wait_us']):.2f}")
    csv = out / "timing.csv"
    csv.parent.mkdir(parents=True, exist_ok=True)
    csv.write_text("\n".join(rows) + "\n")
    print("\n".join(rows))

    # Plot
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for bw in BWS:
        axes.plot(CODES, [sbef_delay_us(table[bw, code]["wait_us"]) for code in CODES], "o-",
                  markersize=3, label=f"BW {bw}")
    axes.set_xlabel("CF code (133 fF steps)")
    axes.set_ylabel("IRST fall to SBEF fall (us)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title(f"Timing bench, slow_cold, 5 tau_total + 0.1 us ({revision})", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.plot, metadata={"Software": "scripts/plot_timing.py"})
    print(f"plot_timing: wrote {options.plot} and {csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
