# ----------------------------------------------------------------------------
# plot_linearity.py  generates doc/linearity_residual.png from the linearity bench
# ----------------------------------------------------------------------------

"""Runs the linearity bench at typical and plots each frame's deviation from the straight line
that the nonlinearity figure is taken from."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import figures as measure
from scripts import datasheet_sim as sim

CONFIG = "signoff/channel.toml"
CORNER = "typical"
FULL_SCALE = 3e-12


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plot_linearity")
    parser.add_argument("--out", default="build/datasheet/linearity")
    parser.add_argument("--plot", default="doc/linearity_residual.png")
    options = parser.parse_args(arguments)

    try:
        revision = sim.commit()
        folder, printed = sim.only_run(sim.simulate(CONFIG, "linearity", CORNER, pathlib.Path(options.out), jobs=1))
        data = folder / "linearity.txt"
        table = measure.read_table(data)
        charge = measure.column(table, "charge", data)
        output = measure.column(table, "cds", data)
        sample_set = measure.column(table, "set", data)
        deviation, slope, pedestal = measure.nonlinearity(charge, output, sample_set, FULL_SCALE)
        shown = sim.figure(printed, "nonlinearity_pct", "linearity")
    except (sim.RunError, measure.MeasureError) as error:
        print(f"plot_linearity: error: {error}", file=sys.stderr)
        return 1
    worst = float(np.max(np.abs(deviation)))
    if abs(worst - shown) > 1e-4 * max(shown, 1e-6):
        print(f"plot_linearity: error: {worst:.6g} % from linearity.txt against {shown:.6g} % printed",
              file=sys.stderr)
        return 1
    print(f"nonlinearity_pct = {worst:.6g}")
    print(f"gain_v_per_pc = {slope * 1e-12:.6g}")
    print(f"set_pedestal_mv = {pedestal[1.0] * 1e3:.6g}  (set B against set A)")

    # Plot
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for number, name in enumerate("AB"):
        mask = sample_set == number
        axes.plot(charge[mask] * 1e12, deviation[mask], "o", markersize=4, label=f"set {name}")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("Input charge (pC), CF code 15 (2 pF)")
    axes.set_ylabel("Deviation (% of full scale)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title(f"Linearity bench, typical, worst {worst:.3f} % FS ({revision})", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.plot, metadata={"Software": "scripts/plot_linearity.py"})
    print(f"plot_linearity: wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
